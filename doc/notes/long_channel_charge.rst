Long channels drove bias and trim nodes far outside the supplies
================================================================

Seen in
   The nominal cal run at every corner, with every node of islet_bias and
   islet_trim saved. The kick node of the bias start-up rose to 29.7 to
   33.5 V 1 ns after pd_n was released, the pull-up node fell to -13.7 to
   -16.8 V on the supply ramp, and the trim's cascode nodes c1 to c3 rose
   to 4.28 to 4.97 V about 0.17 us after the release. The calibration
   itself was not disturbed.

Cause
   Each of these nodes is a channel end of a long device on a node of a
   few fF: the kick limiter MS7 (0.5/100 um) and the pull-up MS2
   (0.5/150 um) in the bias cell, and the 2/36 um unit sinks below each
   cascode node of the trim. When the channel of such a device fills, the
   kit's quasi-static model takes part of the channel charge from each end
   at once. In silicon the channel fills from its source over a transit
   time of the order of a microsecond, so the model's figure is not a
   property of the circuit. The three edges are the release of MS7's
   source by the pd_n switch, the supply ramp on MS2's gate-to-body
   voltage, and the rise of vbn on the unit sinks, whose cascode nodes
   float in power-down.

   The same tt run, cut at 4 us and run at reltol 1e-4 with the kit's
   non-quasi-static variant (rfmode=1) on every device of 36 um and longer,
   gave the kick node 10.3 V instead of 31.5 V, the pull-up node -4.4 V
   instead of -16.8 V, and c3 1.84 V instead of 4.53 V. Two tries that left
   the trim as drawn did not hold the cascode nodes. With vcasn held at vdd
   in power-down, c3 sat at 2.42 V and then rose to 5.55 V on wake. With
   vcasn held at vss until the core runs, c3 started from 0.1 V and still
   reached 3.86 V, because nothing but the units themselves can sink a
   cascode node.

Fix
   In islet_bias the kick limiter is an rppd resistor of 870 kohm (RK),
   which passes about 2.5 uA from the kick node at 2.3 V, near the core
   current, and has no channel. The pull-up MS2 now has its source on vdd,
   and its drain, pullup, carries a 96 fF MIM capacitor (CP) to vdd, so
   pullup follows the supply while the channel forms. The switch MS3 is removed, because
   sense is preset to vdd in power-down and the pull-up then carries no
   current. The vcasn clamp MV2 takes sense instead of pd, which holds the
   trim cascodes off until the core current is up.

   In islet_trim each cascode node has a diode-connected NMOS (MK0 to MK6
   and MKH, 1/0.45 um) from the node to vcasn. In operation the node sits
   below vcasn and the device is off. In power-down it holds the node near
   vcasn, and on wake it limits the node to a threshold above vcasn. Each
   one stands above its cascode, on the bit's track, with its source on the
   cascode's upper gate strip, and the cascode baseline moved down by
   2.5 um to make room above MC3.

Runs
   Before is commit 217a19a and after is commit c7f16c0. The saved-node run
   is a copy of the nominal run folder of ``signoff sim signoff/islet.toml
   cal --corner C -j 2``, with the pair and trim extracted, that saves
   every node of xdut.xanalog.xbias and xdut.xanalog.xtrim and runs the
   whole 23 us.

   ============================  ===============  ===============  ===============
   node, saved-node run           tt               ss_cold          ff_hot
   ============================  ===============  ===============  ===============
   kick, before                   31.56 V          29.72 V          33.54 V
   kick, after                    2.31 V           1.96 V           2.66 V
   pullup, before                 -16.80 V         -16.71 V         -13.66 V
   pullup, after                  0.00 to 3.30 V   0.00 to 3.00 V   0.00 to 3.61 V
   c1, c2, c3, before             4.14, 4.48,      3.89, 4.22,      4.57, 4.91,
                                  4.54 V           4.28 V           4.97 V
   c1, c2, c3, after              1.70, 1.84,      1.37, 1.45,      2.03, 2.23,
                                  1.90 V           1.49 V           2.32 V
   worst node of islet_bias,      line_low,        line_low,        line_low,
   after                          0.12 V above     0.09 V above     0.14 V above
   worst node of islet_trim,      sh, 0.21 V       sh, 0.17 V       sh, 0.24 V
   after                          above vdd        above vdd        above vdd
   ============================  ===============  ===============  ===============

   The benches below were run one corner at a time with ``signoff sim
   signoff/islet.toml BENCH --corner C -j 2``. The cal figures are those of
   the nominal run. The mismatch samples of cal fall differently, because
   the extracted trim lists its devices in another order and each device
   takes another draw, so their figures are not compared one to one. The
   offset of the 8 samples was 47.9 to 100.5 uV before and 46.5 to 82.2 uV
   after at tt, 53.6 to 65.9 and 42.9 to 85.2 uV at ss_cold, and 61.1 to
   92.2 and 53.7 to 110.4 uV at ff_hot, against a limit of 150 uV.

   ==========================================  ===================  ===================  ===================
   figure                                      tt                   ss_cold              ff_hot
   ==========================================  ===================  ===================  ===================
   bias start-up, worst of five cases          0.499 to 0.360 us    0.453 to 0.357 us    0.529 to 0.368 us
   wake, worst of codes 0 and +-127            0.964 to 0.947 us    1.729 to 1.709 us    0.669 to 0.614 us
   vdd current in power-down, 85 C             4.98 to 5.35 nA      4.05 to 4.44 nA      9.13 to 9.41 nA
   supply current in normal operation          281.94 to 281.94 uA
   offset after calibration, nominal devices   74.30 to 74.30 uV    74.51 to 74.51 uV    50.33 to 50.33 uV
   calibration time                            17.12 to 17.13 us    17.14 to 17.12 us    17.11 to 17.11 us
   ==========================================  ===================  ===================  ===================

   The bias bench at the four crossings (``signoff sim
   benches/crossings/crossings.toml bias --corner
   ss_cold_bcs,ff_low_hot_bcs,ff_low_hot_wcs,ss_low_hot_wcs -j 2``) gave a
   start-up of 0.436, 0.619, 0.657 and 0.715 us before and 0.346, 0.430,
   0.457 and 0.490 us after.

   On commit c7f16c0, ``signoff sim signoff/islet.toml trim_step --corner
   tt,ss_cold,ff_hot -j 2`` gave trim step errors of 1.4 to 22.1 uV at the
   carry 15 to 16 and 1.6 to 28.3 uV at the carry 31 to 32 over 8 samples
   at each corner, against a limit of 35 uV. ``signoff sim
   signoff/islet.toml model --corner tt,ss_cold,ff_hot -j 2`` gave a model
   agreement of 4.82 to 9.12 %, a model wake of 0.67 to 1.75 us and a trim
   range of 12.69 mV at tt.

   The loop and preset_loop benches gave 111.5 to 128.8 dB, 5.51 to
   7.96 MHz and 65.7 to 72.3 deg, and 66.6 to 73.7 deg for the preset
   follower. The test_mode bench (``signoff sim signoff/islet.toml
   test_mode --corner tt,ss_cold,ff_hot -j 2``) stopped with "timestep too
   small" at 35.137 us in tt sample 2, at the rising strobe of a decision of
   the second calibration, where the comparator latch's inner node x2 rose
   to 4.13 V with vdd at 3.3 V. Over that run x1 and x2 reach 4.59 and
   4.35 V, the excursion of the latch that the nominal cal run shows as
   well. The same run with every clamp's source tied to its drain reaches
   42 us, and so does the run as it is at reltol 1e-4. In the stopped run
   every cascode node stays at least 0.84 V below vcasn after 3 us, so the
   clamps are off. The stop belongs to the latch, and the new draw only
   exposes it.
   ``signoff run signoff/islet.toml -j 2`` on commit c7f16c0 therefore
   ended SIGNOFF FAIL, with test_mode_shift unmeasured and the other 22
   rows met, the three planted faults caught, in 42 min 28 s.

   ``signoff run signoff/islet_trim.toml -j 2`` on the changed trim ended
   SIGNOFF PASS with no DRC violation, 61 devices and 26 ports matched,
   6380 um2 (6258 before) and 522 fF of wiring (517 before). The worst
   carry step error is 0.218 LSB at ss_cold sample 4, against 0.171 LSB at
   ss_cold sample 1 before and a limit of 0.3 LSB. The samples differ for
   the same reason as in cal: ss_cold sample 4 run again with every clamp's
   source tied to its drain, so the clamps carry nothing but keep their
   draw, gave 0.218462 LSB against 0.218425 LSB with them.
