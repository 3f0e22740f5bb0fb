Wake-up missed 2 us at ss_cold
==============================

Seen in
   The wake bench at ss_cold gave 2.06 us, once the benches' node shunt
   was set to 1e12 ohm. The operating point then leaves the powered-down
   output at 3 mV, where the weaker shunt had left it floating near 2.1 V.
   tt and ff_hot gave 0.89 us and under.

Cause
   Power-down clamps the PMOS gate line vbp to vdd. On wake it has to fall
   by 1.06 V, and the diode MB2 carried only the 1.7 uA of one copy of the
   core current into about 1.6 pF of gates, which took 0.9 us. Only then
   did the second stage's gate node x leave vdd and the output slew up from
   ground.

Fix
   MB1 and MB2 carry four times the core current (6.8 uA) at the same
   current density, so vbp settles within 0.3 us. Both are drawn as four
   fingers of the original width: a single 4 um MB1 has a different
   threshold from the 1 um MN1 it copies, and it raised every current
   taken from vbp by 8 %, the output stage's 200 uA among them (299 uA at
   tt, against a limit of 300). With fingers the wake at ss_cold is 1.71 us,
   0.73 us at tt and 0.69 us at ff_hot (wake bench, schematic), and the
   supply current at tt rose by 5 uA to 282 uA (current bench).
