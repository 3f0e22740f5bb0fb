The calibration run stopped at both tolerances
==============================================

Seen in
   The cal bench with mismatch samples at tt. At reltol 1e-4 with KLU a run
   stopped with a time reversal reported by the Icarus side of d_cosim. At
   reltol 1e-3, samples stopped with "timestep too small" at the bias
   cell's core node, in the part of the deck that powered the IP down after
   the calibration to show the offset at code zero.

Cause
   The two failures had separate causes, found later. The power-down edge
   drove the bias cell's kick node below ground (see the note on the kick
   node), and the time reversals came from the co-simulation's time
   precision (see the note on the co-simulation time quantum). Neither
   depends on the tolerance, which only changed how often they showed.

Fix
   The cal deck runs at reltol 1e-3 and ends once the code is held, 23 us
   after start, without a power-down. The offset at code zero is taken from
   the raw bench, which has the same nominal devices. Power-down is judged
   by the current bench, after both causes were fixed.
