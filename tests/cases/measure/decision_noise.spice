* Stand-in for islet_analog in the preset state of a decision
* The input-referred noise is white, the thermal noise of rnoise at the
* reference input, and the output is the reference times 10. With bad set,
* the node stuck has no solution, so the operating point fails.
.subckt islet_analog inp inn out fb vref pd_n_l cal_l pre_l strobe_l half_l sign_l
+ mag0_l mag1_l mag2_l mag3_l mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic vss
Rnoise vref sensed {rnoise}
Eout out vss sensed vss 10
Bstuck stuck vss I = bad > 0.5 ? (v(stuck) > 0 ? 1m : -1m) : 0
Rstuck stuck vss 1k
.ends
