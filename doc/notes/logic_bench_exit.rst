The planted logic fault gave no figure
======================================

Seen in
   The CI run of commit 26858b0: with tests/faults/lost_flag_synchronous.patch
   applied, the logic testbenches counted 24 failed checks, but sign-off
   reported that the logic bench gave no value, so the fault item failed
   although the fault had been caught.

Cause
   tests/logic/run.tcl printed its figures and then exited with status 1
   whenever a check had failed. Sign-off takes a command's non-zero exit as a
   run that could not finish and drops its figures.

Fix
   The script exits 0 once both testbenches have run and printed their
   result lines, and the failed checks reach sign-off as the figure
   ``failures``, which the logic_bench row judges. It still exits non-zero
   when a tool is missing, a testbench does not compile or run, or a result
   line is missing.
