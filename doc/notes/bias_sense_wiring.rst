The drawn bias cell started late through the wiring of sense
==============================================================

Seen in
   The sign-off of the drawn leaf (``signoff run signoff/islet_bias.toml``).
   The bias start-up (bias.start_us, worst of the five cases of the bias
   bench) read 0.48 us at tt, 0.70 us at ss_cold and 0.48 us at ff_hot,
   against 0.36 to 0.37 us on the schematic. The worst case was the 1 us
   supply ramp at ss_cold. The flag also followed the settled tail 0.29 to
   0.44 us late (ok_us), against 0.01 us or less on the schematic.

Cause
   The supply ramp reaches sense through CS (18 fF), and sense carried
   62 fF of wiring, so most of the ramp was lost to the wiring and the kick
   started late. The sense devices were spread over three rows, and sense
   ran up a spine from the mirror row to the top row, with a track across
   the transistor area in each of the three channels. kick and limit left
   the bank at its west end, and CS and CP sat far down the spine region,
   so their spines ran most of the cell's height. In copies of the ss_cold
   run, the ramp case settled in 0.33 us with the wiring of sense removed
   and in 0.20 us with that of the whole start-up group removed. The
   power-down release (case 5) moved only from 0.52 to 0.49 us with the
   group's wiring removed, and to 0.29 us with the core nets' wiring
   (core_n, core_p, degen, drive, replica) removed as well.

Fix
   The start-up and flag devices now fill the two upper rows, with MS1,
   MS4, MV2, MK5 and MK6 at the west end of the flag row and MS6, MS5, MK3
   and MK4 at the west end of the start row. Every device is raised to the
   top of its row, which shortens every stub to the channel above. Sense
   takes the lowest track of both channels, with a free track above it.
   RK moved to the east end of the bank and is drawn from its top heads,
   so kick and limit leave through the channel above the bank. The spines
   of the start-up nets and vdd stand at the east end of the spine region,
   and CS and CP sit just west of the vdd spine at the height of the rows
   they serve. The schematic is unchanged.

Figures
   Wiring from ``build/extracted/islet_bias.spice`` after ``signoff
   extract signoff/islet_bias.toml``, and start-up from ``signoff run
   signoff/islet_bias.toml -j 2`` (run.log of each corner under
   ``build/signoff/islet_bias/spec/bias/``).

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - sense wiring (fF)
     - 61.8
     - 16.0
   * - kick wiring (fF)
     - 36.0
     - 19.8
   * - pullup wiring (fF)
     - 32.8
     - 11.6
   * - ready wiring (fF)
     - 52.8
     - 35.3
   * - line_low wiring (fF)
     - 45.2
     - 36.0
   * - vbn wiring (fF)
     - 58.3
     - 58.2
   * - vbp wiring (fF)
     - 61.9
     - 63.6
   * - vcasn wiring (fF)
     - 39.9
     - 40.5
   * - core_n wiring (fF)
     - 77.9
     - 78.8
   * - core_p wiring (fF)
     - 80.7
     - 92.8
   * - total wiring (fF)
     - 1612
     - 1539
   * - cell area (um2)
     - 15 914
     - 16 071
   * - start_us, 1 us ramp, tt / ss_cold / ff_hot (us)
     - 0.34 / 0.70 / 0.03
     - 0.07 / 0.42 / 0.30
   * - start_us, worst case, tt / ss_cold / ff_hot (us)
     - 0.48 / 0.70 / 0.48
     - 0.53 / 0.56 / 0.54
   * - ok_us, tt / ss_cold / ff_hot (us)
     - 0.37 / 0.44 / 0.29
     - 0.27 / 0.32 / 0.19

Open
   The worst start-up is now the power-down release (cases 3 and 5) at
   every corner, 0.53 to 0.56 us, which is 0.05 us slower at tt and ff_hot
   than before. It is set by the core nets, and core_p gained 12 fF because
   MS4, MK1 and MP3 now sit in the upper rows. This case is also sensitive
   to small changes in the core_p, drive and flag wiring. With MK1 and MP3
   moved next to MK3 and MK4, core_p and drive lost 5 fF each, yet the
   release took 1.05 us at ss_cold and the flag rose before the tail had
   settled, so that order is not used. To get the release back to the
   schematic's 0.36 us, you will need to shorten core_n and core_p, and the
   case should be examined in a waveform before any further move.
