The calibration run stopped at both tolerances
==============================================

Seen in
   The cal bench with mismatch samples at tt. At reltol 1e-4 with KLU a run
   stopped with a time reversal reported by the Icarus side of d_cosim. At
   reltol 1e-3, samples stopped with "timestep too small" at the bias
   cell's core node, in the part of the deck that powered the IP down after
   the calibration to show the offset at code zero.

Cause
   The failing step lay where pd_n falls and the bias cell's core node
   collapses, which under some mismatch draws the looser tolerance could
   not follow. The time reversal most likely comes from the simulator
   rejecting a time point after a digital event, which the co-simulator has
   already passed and cannot undo. The tighter tolerance rejects more
   points.

Fix
   The cal deck runs at reltol 1e-3 and ends once the code is held, 22 us
   after start, without a power-down. The offset at code zero is taken from
   the raw bench, which has the same nominal devices. Power-down and wake
   are judged by the wake and current benches at reltol 1e-4.
