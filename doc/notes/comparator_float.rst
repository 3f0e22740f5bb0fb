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
   Every analog bench sets ``rshunt=1e15``, a shunt of 1e15 ohm from each
   node to ground. It draws at most 3.6 fA at 3.6 V, far below any leakage
   the design relies on, and the operating point converges.
