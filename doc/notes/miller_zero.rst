The phase margin was thin at ff_hot and at a crossing
=====================================================

Seen in
   The loop bench: 56.3 deg at ff_hot in CI, 55.4 deg at ss, 3.0 V, -40 C
   with bcs passives, and 4.68 MHz of unity-gain frequency at ss, 3.0 V,
   85 C with wcs passives, all on the schematic. The drawn pair lowered
   ff_hot to 53.7 deg, because its extraction puts more capacitance on the
   stage-one nodes than the wire estimate did.

Cause
   Rz was about 300 ohm, close to 1/gm of the output device, so it only
   cancelled the right-half-plane zero of the Miller capacitor. The output
   pole at 10 pF and the stage-one pole then took their full phase at the
   crossing.

Fix
   Rz is 2.1 kohm (rppd, 2 um by 16 um). The zero moves into the left half
   plane near 30 MHz and returns some 10 deg at the crossing, and the
   unity-gain frequency rises a little. Trials with the schematic leaves
   at 1.3, 2.1 and 3.1 kohm gave 63.4, 68.4 and 74.6 deg at ff_hot; 2.1
   kohm was taken, the middle value, which keeps the zero above the
   crossing at every corner. With the extracted pair and trim the loop gives
   69.6 deg at tt, 72.3 deg at ss_cold and 65.7 deg at ff_hot, and the
   preset loop 70.8, 73.7 and 66.6 deg (``signoff sim signoff/islet.toml
   loop`` and ``preset_loop``, each corner, commit 611236d). The crossings are in
   doc/crossings.rst.
