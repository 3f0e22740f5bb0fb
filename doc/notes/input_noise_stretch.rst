What sets the input noise
=========================

The stretch row asks for at most 30 nV/rtHz at 10 kHz. With the extracted
pair and trim the noise bench gives 32.6 nV/rtHz at tt and 34.3 at ff_hot
(``signoff sim signoff/islet.toml noise``, commit 611236d). At 10 kHz the
density is mostly flicker noise: that of the pair, and that of the second
stage's folded-cascode current sources (MPL and MPR on vbp, and the NMOS
mirror MNL and MNR), which reaches the input divided by the first stage's
gain of about 15 and by the degenerated gm of the second stage's inputs.

Since the flicker density of a device falls with its gate area, the second
stage's sources were enlarged in three trials, each on a copy of commit
611236d with islet_stage2's netlist edited, and the noise, the loop and the
wake benches run at the corners that bound them:

.. list-table::
   :header-rows: 1

   * - MPL and MPR
     - MNL and MNR
     - noise at tt, nV/rtHz
     - noise at ff_hot, nV/rtHz
     - phase margin at ff_hot, deg
     - wake at ss_cold, us
   * - 20u/4u (as built)
     - 4u/4u (as built)
     - 32.6
     - 34.3
     - 65.7
     - 1.73
   * - 40u/8u
     - 8u/8u
     - 28.0
     - 29.4
     - 55.4
     - 2.02
   * - 28u/5.6u
     - 8u/8u
     - 28.6
     - 30.0
     - 55.9
     - 1.87
   * - 40u/8u
     - 4u/4u
     - 31.0
     - 32.5
     - 64.8
     - 1.98

The NMOS mirror carries most of the second stage's share, but a mirror of
four times the area puts its own pole near the crossing and takes about
10 deg of phase margin at ff_hot. The larger PMOS sources load the vbp line,
which sets the wake time at ss_cold, and 40u/8u brings it to 2.02 us, past
the 2 us limit. None of the trials was taken. A way that may still work is
a mirror of larger area with a lower-impedance gate drive, so that its pole
stays far above the crossing, together with a vbp line that recharges
faster on wake; neither has been tried. The row stays listed as missed.
