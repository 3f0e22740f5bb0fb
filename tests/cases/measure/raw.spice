* Stand-in for islet_analog as a follower with an offset
* The offset settles from 2 mV to its final value with a time constant of
* 1 us. After stop_at the node stuck has no solution, which stops the
* transient.
.subckt islet_analog inp inn out fb vref pd_n_l cal_l pre_l strobe_l half_l sign_l
+ mag0_l mag1_l mag2_l mag3_l mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic vss
Bout out vss V = v(inp) + offset + (2m - offset)*exp(-time/1u)
Bstuck stuck vss V = time > stop_at ? v(stuck) + 1 : 0
Rstuck stuck vss 1k
.ends
