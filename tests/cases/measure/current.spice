* Stand-in for the islet top level and islet_analog in the current bench
* The top level draws active from vdd while en is high (half as much again
* while cal is high, from 3 us to 19 us) and powered_down while en is low,
* and logic_leak from vdd_logic while en is low. The bare islet_analog draws
* logic_absent from its vdd. After stop_at the node stuck has no solution,
* which stops the transient.
.subckt islet inp inn out vref clk rst_n en test sdo ready sat vdd vdd_logic vss
Vcal cal vss pwl(0 0 3u 0 3.01u {vdd_logic} 19u {vdd_logic} 19.01u 0)
Benabled enabled vss V = v(en) > 0.5*vdd_logic ? 1 : 0
Bsupply vdd vss I = v(enabled) > 0.5 ? (v(cal) > 0.5*vdd_logic ? 1.5*active : active) : powered_down
Blogic vdd_logic vss I = v(enabled) > 0.5 ? 10u : logic_leak
Bout out vss V = v(inp)
Bstuck stuck vss V = time > stop_at ? v(stuck) + 1 : 0
Rstuck stuck vss 1k
.ends

.subckt islet_analog inp inn out fb vref pd_n_l cal_l pre_l strobe_l half_l sign_l
+ mag0_l mag1_l mag2_l mag3_l mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic vss
Bsupply vdd vss I = logic_absent
Bout out vss V = v(inp)
.ends
