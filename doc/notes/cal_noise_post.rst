The decision noise could not be simulated inside the cal deck
=============================================================

Seen in
   The cal bench, when a second amplifier (a follower at code zero) was
   added to its deck so that a .noise analysis after the transient could
   give the decision noise at the same corner.

Cause
   Three things stood in the way. KLU, which keeps the cal run near one
   minute, has no noise analysis. The transient's save list also applied to
   the noise analysis, which then had nothing to save and stopped. With both
   fixed, the noise ran, but the co-simulated logic runs only once per
   ngspice session, so in the second analysis d_cosim reported "mismatched
   XSPICE/co-simulator input counts: 6/0", and a run with that message is
   void. Running the noise first broke the transient in the same way: the
   logic never calibrated.

Fix
   The noise runs in its own ngspice call after each cal run, in the same
   run folder. ``benches/cal_noise.tcl`` takes the run's header (corner
   models, temperature, supplies and seed) from its run.sp, appends the
   noise bench's follower, and adds three sigma of the decision noise to the
   absolute transient offset. At tt with nominal devices this gave
   27.7 uV + 44.5 uV = 72.2 uV (``signoff sim signoff/islet.toml cal
   --corner tt --samples 0``, schematic).

The current bench had the same fault before it first ran: it measured the
power-down current without vdd_logic in a second transient after an alter,
which found the logic detached. It now powers up a second analog part with
its controls at 0 V and no logic supply, in the same transient.
