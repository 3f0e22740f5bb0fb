A cal run stopped as the set-reset latch flipped, with n2 floating
=================================================================

Seen in
   The cal bench at ff_hot with nominal devices and islet_comp extracted
   (``signoff sim signoff/islet.toml cal --corner ff_hot --samples 0``,
   islet_bias, islet_comp, islet_ls, islet_pair and islet_trim extracted)
   stopped with "Timestep too small" at 19.131 us, 4.6 ns after the
   rising strobe of the last decision. The stress bench stopped at the
   same time. The comparator block bench (``benches/block/comp.sp``) found
   no operating point at tt with the extracted comparator.

Cause
   The set-reset latch drives q through three PMOS in series, M21 (cal_n)
   at vdd, then M22 and M23. M22 took qb and M23 took sn, so the node n2
   between them sat between M22, off while qb is high, and M23, which sn
   holds on. During a calibration n2 therefore floated at one threshold
   above q (0.94 V at ff_hot), held only by M23 below threshold, and
   outside calibration n1 and n2 floated between two off devices. At the
   decision that sets q, qb fell and took M25 off before M22 turned on, so
   q floated too, and n2 then had to swing 2.7 V before q could rise. The
   stiff step in n2 stopped the simulator. The same weakly held nodes made
   the block bench's operating point depend on the last digit of a
   junction area, and n2 was the node that stood furthest above vdd in the
   stress runs (0.39 V at ss_cold on commit a4cd9b5). A 10 Mohm shunt from
   n2 to q in a copy of the stopped run let it complete, which confirmed
   the node.

Fix
   The two gates of the stack are exchanged: the device next to M21 now
   takes sn and the device next to q takes qb, and the pull-downs M24 and
   M25 exchange their gates to keep the columns of the layout. With cal
   high and sn low, both inner nodes are held at vdd, so the latch input
   that flips, qb, acts on the device at the output with its source already
   at vdd. The function is the same NOR of cal_n, qb and sn. Outside a
   calibration the inner nodes still lie between two off devices, which no
   order of a three-input stack avoids, but nothing switches there.

Runs
   After the change the cal bench at ff_hot completes (code +1, cal ends at
   19.372 us), and the comparator block bench runs at tt, ss_cold and ff_hot
   with decision times of 7.6, 7.1 and 8.5 ns at 5 mV. That the block
   bench's operating point now converges at tt is what these runs show,
   not a bound on its conditioning.
