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
   current density, so vbp settles within 0.3 us. The wake at ss_cold is
   then 1.62 us, 0.71 us at tt and 0.64 us at ff_hot (wake bench,
   schematic), and the bias start-up stays within 0.45 to 0.53 us. The cost
   is 5 uA more supply current.
