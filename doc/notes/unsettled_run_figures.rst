Three benches printed figures from runs that had not settled or had failed
==========================================================================

Seen in
   The measurement tests (``tclsh tests/measure/run.tcl``), which run each
   bench on a stand-in with a known answer. The wake bench printed a wake
   time of 4.7 us for an output that drifted by 20 mV/us until the end of
   the run, and one for an output that never woke. The bias bench printed
   start times of 9.9 us for a tail current that kept swinging by 10 %. The
   trim block bench printed a carry error of 0.159 LSB when the operating
   point at code 31 failed, from the currents of code 16 that were still in
   place. The wake bench also printed the full-scale code with sign high as
   -127, where the cal bench prints a code with sign high as positive.

Cause
   The wake and bias benches take the last entry into the settling band,
   and a run that leaves the band again, or enters it only during the
   window that sets the final value, still has a last entry. The trim block
   bench did not check that each operating point opened a plot of its own.

Fix
   The wake bench quits when the output is outside the 0.1 % band at the
   end of a run. The bias bench quits when the tail current enters its 5 %
   band after the start of the 2 us window that sets its final value, or is
   outside it at the end. The trim block bench checks every operating point
   as the trim step bench does. The wake bench prints sign high as +127.
   None of these changes a figure of a run that settles.
