The first layout of islet_stage2 lost 6.5 deg at ff_hot
=======================================================

Seen in
   ``signoff run signoff/islet_stage2.toml``: the stage-two phase at the
   loop's crossing was 73.0 deg at ff_hot with the first layout, against
   79.5 deg on the schematic. The whole amplifier would then have had about
   57.5 deg of phase margin.

Cause
   Runs of the extracted netlist with the capacitors of chosen nets taken
   out gave 3.8 deg for the wiring (2.6 deg from ml alone, 1.7 deg from fl
   and fr, 1.0 deg from sl and sr, 0.3 deg from x) and about 3.5 deg for the
   dummies. The mirror node ml sits on RML and RMR (120 kohm), so 20 fF of
   wiring there moved the mirror's pole from about 31 to 21 MHz. The
   folding sources had their drains outward, so their end dummies shared
   diffusion with fl, and Magic put 35 um2 and 257 um of junction on fl. The
   dummies of the input pair on the drain side loaded fl and fr as well.
   dl and dr ran on neighbouring tracks with 6.7 fF between them.

Fix
   The folding sources are one strip of ten 7 um fingers in the order
   AABBBBAA with the sources outward, so their dummies are on vdd. Each
   finger of the input pair has its dummy on the source side only. The
   gates of the mirror are joined on one Metal2 line with one riser to ml,
   and the NMOS cascodes stand under the PMOS ones, which shortens ml, sl
   and sr. dr runs 1.4 um from dl, which brings their coupling to 2.5 fF.

Runs
   The stage-two phase is now 85.1, 92.8 and 79.0 deg at tt, ss_cold and
   ff_hot (schematic 85.2, 92.0 and 79.5 deg), and the loop bench of the
   whole amplifier with this leaf extracted gives 62.7 deg at ff_hot
   (``signoff sim signoff/islet.toml loop --corner ff_hot``).
