The co-simulation reported time reversals
=========================================

Seen in
   Cal and current runs at every corner, at random sample numbers and at
   both reltol 1e-3 and 1e-4: "Error: time reversal (2.852493e-06 ->
   2.852203951e-06) in Icarus Shim VPI!", which voids the run.

Cause
   ngspice sometimes rejects a time step after the logic has already been
   advanced to its end. The shim then holds the logic where it is and
   reports an error if the step back is longer than one tick of the
   Verilog time precision. With a precision of 1 ps every rejection near a
   digital event was reported. The steps back seen were 0.26 to 0.9 ns.

Fix
   islet_ctrl has a time precision of 1 ns, which is the quantum of the
   co-simulation. The logic has no delays of its own and its clock period
   is 250 ns, so a step back of less than 1 ns cannot change what it does.
   A longer step back is still reported and still voids the run.
