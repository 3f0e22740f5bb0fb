Preset release kicked the output stage gate
===========================================

Seen in
   The first calibration run at tt, nominal devices, with the Miller switch
   between the gate node x and Rz. The sign decision read a follower offset
   of +73 uV as negative, so the search stored code -1 and the offset after
   calibration grew to 172 uV.

Cause
   The Miller switch closes during the preset and opens when it ends. Its
   PMOS half, 20 um wide with 2.5 V of gate drive, put about 40 fC into x,
   which holds only the 0.5 pF of the output device's gate. x stepped by
   68 mV, out fell towards 1.0 V and was still below vref at the strobe.

Fix
   The switch was moved to the output side of Cc (node q in islet_stage2).
   In calibration q is held at vref through a second switch, so the charge
   of both switches goes into a low-impedance node, and x changes only by
   the small share of the preset offset that Cc couples. The first decision
   at +71 uV then moved out up by 0.17 V in 1.25 us, and the same run ended
   at code +1 with -28 uV.
