A cal run stopped at a strobe, with the latch's x2 above vdd
============================================================

Seen in
   The cal bench at tt with the mismatch draw of seed 11 (``signoff sim
   signoff/islet.toml cal --corner tt --samples 8 --seed 11``, commit
   37f2e6b): sample 110005 stopped with "Timestep too small" at
   11.877 us, at the rising strobe of the fourth decision. The same stop
   came back on commit 217a19a. In the nominal cal run the latch's x1 and
   x2 reached 4.45 V at tt and 5.47 V at ff_hot at the strobes.

Cause
   The latch's input devices M7 and M8 (2/4 um) sat on a tail switch MST
   gated by strobe. While strobe was low the switch was off, so the tail
   node st floated at about one threshold below the larger of pa and pb,
   and x1 and x2 were held only from above, through M9 and M10, to one
   threshold below vdd. In the stopped run pb was at 1.18 V and pa at
   0.47 V, after an open-loop integration that left out at 2.32 V. As
   strobe rose, MST pulled st to ground in about a nanosecond, and M8 went
   from its threshold to 0.7 V of overdrive. The charge model takes part
   of the new channel's charge from the drain, and x2, a node of a few fF
   with nothing that could pull it down at that instant, went from 2.53 V
   to 4.25 V with vdd at 3.3 V. The regeneration that followed, with o1
   and o2 also lifted 0.2 V above vdd by the strobe edge, left the
   simulator with no step it could take.

   A first fix without the tail switch still left x1 at -0.54 V at the
   end of the calibration. There cal falls on the same clock edge as the
   last strobe, and M5 and M6, which held pa and pb at vss outside cal,
   switched M7 and M8 off within a nanosecond, before the strobe's reset
   reached the latch. o2, x1 and x2 were then low nodes with nothing
   holding them. A long M5 and M6 (0.5/8 um) gave the reset time to come
   first but put their own channel charge on pa and pb as cal rose,
   which went to -0.52 V.

Fix
   MST, M5 and M6 are removed. M7 and M8 sit on vss, so they conduct the
   mirrored preamp current through M9 and M10 during the reset, and x1 and
   x2 follow o1 and o2 at one threshold below them. No node of the latch
   floats while strobe is low. When cal falls, the preamp's tail switches
   off and pa and pb fall through their own diode loads M3 and M4, at a
   few tens of mV per ns, so the latch's reset takes over before M7 and M8
   turn off. In the copy of the stopped run, every node of the comparator
   stayed between -0.02 V and vdd + 0.14 V, the run ended with the same
   code, and all eight samples of seed 11 at tt completed, 48.0 to
   101.0 uV (``signoff sim signoff/islet.toml cal --corner tt --samples 8
   --seed 11``, commit 653f32b).

   The comparator bench (``signoff sim benches/crossings/crossings.toml
   comp --corner tt,ss_cold,ff_hot``) gave the same decisions and offset
   and a faster decision at 5 mV, because the latch no longer waits for
   its tail to discharge:

   .. list-table::
      :header-rows: 1

      * - figure
        - tt, before
        - tt, after
        - ss_cold, before
        - ss_cold, after
        - ff_hot, before
        - ff_hot, after
      * - decision at 5 mV, ns
        - 8.38
        - 5.33
        - 7.68
        - 4.89
        - 9.33
        - 6.10
      * - offset, mV
        - 0.262
        - 0.258
        - 0.261
        - 0.258
        - 0.263
        - 0.259
      * - kickback on inn, mV
        - 4.57
        - 1.69
        - 4.26
        - 1.58
        - 4.66
        - 1.89
      * - current in calibration, uA
        - 4.41
        - 9.18
        - 4.27
        - 9.11
        - 4.60
        - 9.30
      * - current with cal low, nA
        - 0.05
        - 1.40
        - 0.03
        - 1.01
        - 0.22
        - 1.97

   The latch now carries the mirrored preamp current while it is reset,
   so the comparator draws 9.2 uA in calibration instead of 4.4 uA. With
   cal low it draws 1 to 2 nA, taken 4 us after cal falls while pa and pb
   are still decaying through their diodes. The before figures are from
   commit 217a19a, the after figures from 653f32b.
