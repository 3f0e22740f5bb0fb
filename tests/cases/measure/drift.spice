* Stand-in for islet_analog with an offset that drifts with temperature
* The offset is vos0 + drift_linear (T - 27) + drift_square (T - 27)^2, taken
* from a resistor's temperature coefficients, less the trim: the code times
* lsb, less half an LSB while half_l is high, subtracted when sign_l is high
* and added otherwise. With bad set, the operating point fails, and above
* the voltage stuck_above on temperature the sweep stops.
.subckt islet_analog inp inn out fb vref pd_n_l cal_l pre_l strobe_l half_l sign_l
+ mag0_l mag1_l mag2_l mag3_l mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic vss
Itemperature vss temperature 1m
Rtemperature temperature vss 1k tc1={drift_linear} tc2={drift_square}
Bcode code vss V = (v(mag0_l) > 0.5*vdd_logic) + 2*(v(mag1_l) > 0.5*vdd_logic)
+ + 4*(v(mag2_l) > 0.5*vdd_logic) + 8*(v(mag3_l) > 0.5*vdd_logic) + 16*(v(mag4_l) > 0.5*vdd_logic)
+ + 32*(v(mag5_l) > 0.5*vdd_logic) + 64*(v(mag6_l) > 0.5*vdd_logic) - 0.5*(v(half_l) > 0.5*vdd_logic)
Bout out vss V = v(inp) + vos0 + v(temperature) - 1
+ - (v(sign_l) > 0.5*vdd_logic ? 1 : -1)*lsb*v(code)
Bstuck stuck vss I = (bad > 0.5 || v(temperature) > stuck_above) ? (v(stuck) > 0 ? 1m : -1m) : 0
Rstuck stuck vss 1k
.ends
