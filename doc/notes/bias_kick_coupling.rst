Power-down drove the start-up kick node below ground
====================================================

Seen in
   The current bench, and an analog-only run that powers the amplifier down
   from normal operation: every corner stopped with "timestep too small"
   at the bias cell's core_p, 5 to 7 ns after pd_n fell. The wake bench did
   not show it, because it starts in power-down.

Cause
   The kick current limiter MS7 (0.5/100 um) took pd_n on its gate, so its
   50 um2 gate coupled the full power-down edge into the kick node. That
   node is small and floats while the kick switch is off, and it fell to
   -1.7 V at ff_hot. When the sense node was preset high a few ns later,
   the kick switch joined this node to core_p.

Fix
   The long limiter's gate now sits at vdd, and a minimum-size switch MS8
   under it takes pd_n. The limiter's channel stays on and holds the nodes
   on either side of the switch, so the edge couples in only through the
   small switch. The run then powers down at every corner, with 1.7 to
   8.7 nA from vdd in power-down, and the bias start-up stays at 0.38 to
   0.47 us (bias bench at ss_cold, tt and ff_hot, schematic).
