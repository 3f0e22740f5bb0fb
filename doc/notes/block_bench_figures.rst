Three benches printed figures they had not measured
===================================================

Seen in
   The measurement tests (``tclsh tests/measure/run.tcl``), which run each
   bench on a stand-in with a known answer. The comparator block bench
   printed an off current of 0.8 nA for a comparator that drew 2.3 nA
   before calibration and 0.8 nA after it, and the same 0.8 nA when the two
   were the other way round. The test-mode bench printed
   mismatch_bits = 0 for a calibration that ended at 40.5 us, when the last
   three slots of sdo fell after the end of the run. The comparator and
   level shifter block benches also printed figures from a transient that
   had stopped, where only the error that ngspice reported voided the run.

Cause
   The comparator bench took the larger of two supply currents with max,
   but the currents that ngspice reports for a supply are negative, so max
   picked the smaller one. In the test-mode bench, a find past the end of
   the run fails and keeps the value of the slot before it, so the missing
   slots repeated a bit. The two block benches had no check that the
   transient reached its stop time.

Fix
   The comparator bench takes min of the negative currents. The test-mode
   bench quits when the calibration that test started ends less than
   2.25 us before the code is read at 41.9 us. The comparator and level
   shifter benches quit when the transient stops early, as the other
   benches do. The off current now changes wherever the current before
   calibration was the larger. The other fixes change no figure of a run
   that completes in time.
