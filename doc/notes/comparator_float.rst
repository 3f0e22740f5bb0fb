The operating point failed with the comparator off
==================================================

Seen in
   Benches of the whole analog part that start with the calibration
   signals low: the operating point did not converge.

Cause
   With strobe and pre low the comparator's latch and its input pair are
   switched off, so several of its inner nodes connect only to gates and
   off devices. The matrix is then close to singular at those nodes.

Fix
   Every analog bench sets ``rshunt=1e12``, a shunt of 1e12 ohm from each
   node to ground. It draws at most 3.6 pA a node at 3.6 V, under 2 nA over
   the whole IP, which only adds to the power-down current that the current
   bench judges. A shunt of 1e15 ohm, tried first, was too weak: the drift
   bench fell back to a transient operating point in three of eight samples
   at tt, and one gave 31.6 uV/C where 1e12 gives 6.55 uV/C; the wake bench
   had no operating point at ss_cold, where the kit's rppd model returned
   NaN during gmin stepping.
