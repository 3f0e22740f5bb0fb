* Stand-in for islet_analog in the noise bench
* The output is ten times the input plus the thermal noise of rnoise, low-pass
* filtered with its corner at 10 kHz. With bad set, the node stuck has no
* solution, so the operating point fails.
.subckt islet_analog inp inn out fb vref pd_n_l cal_l pre_l strobe_l half_l sign_l
+ mag0_l mag1_l mag2_l mag3_l mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic vss
Rnoise shaped vss {rnoise}
Cnoise shaped vss {1/(6.283185307179586*1e4*rnoise)}
Bout out vss V = 10*(v(inp) + v(shaped))
Bstuck stuck vss I = bad > 0.5 ? (v(stuck) > 0 ? 1m : -1m) : 0
Rstuck stuck vss 1k
.ends
