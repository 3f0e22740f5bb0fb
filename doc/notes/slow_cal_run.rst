The calibration run took four minutes
=====================================

Seen in
   The first calibration runs of the whole IP at tt, with a pulse clock of
   2 ns edges and a time step of at most 5 ns: 4 minutes for 40 us on one
   thread, against the 3 minutes that a cal run may take.

Cause
   A pulse source sets four breakpoints a cycle, and the simulator restarts
   from a tiny step at each one, so half of the 12 600 time points were
   below 0.1 ns. The 5 ns step bound added points where nothing moved.

Fix
   The clock is a smooth source of the same 4 MHz with edges of about 3 ns,
   which sets no breakpoints. The step bound is 50 ns, and the run ends at
   26 us. A run at tt then took 2 minutes 40 seconds on one thread.
   A looser tolerance (reltol of 1e-3) halved the time again. It let two
   of eight mismatch samples stop with "timestep too small" where the bias
   cell powered down, so the cal deck no longer powers down (see the note on
   the calibration run's tolerances), and the other benches keep 1e-4.
