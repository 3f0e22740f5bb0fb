* Stand-in for islet_analog with carry errors in its trim
* Each bit weighs its power of two in LSB, and bits 4, 5 and 6 add the errors
* d16, d32 and d64, with the values lsb_low and *_low while sign_l is low and
* lsb_high and *_high while it is high. The trim is added to the offset vos0
* with sign_l low and subtracted with it high. With stuck_at_63 set, the
* operating point at code 63 fails.
.subckt islet_analog inp inn out fb vref pd_n_l cal_l pre_l strobe_l half_l sign_l
+ mag0_l mag1_l mag2_l mag3_l mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic vss
Bhigh high vss V = v(sign_l) > 0.5*vdd_logic ? 1 : 0
Blow low vss V = 1 - v(high)
Bunits units vss V = (v(mag0_l) > 0.5*vdd_logic) + 2*(v(mag1_l) > 0.5*vdd_logic)
+ + 4*(v(mag2_l) > 0.5*vdd_logic) + 8*(v(mag3_l) > 0.5*vdd_logic) + 16*(v(mag4_l) > 0.5*vdd_logic)
+ + 32*(v(mag5_l) > 0.5*vdd_logic) + 64*(v(mag6_l) > 0.5*vdd_logic)
Bextra extra vss V = (v(mag4_l) > 0.5*vdd_logic)*(d16_low*v(low) + d16_high*v(high))
+ + (v(mag5_l) > 0.5*vdd_logic)*(d32_low*v(low) + d32_high*v(high))
+ + (v(mag6_l) > 0.5*vdd_logic)*(d64_low*v(low) + d64_high*v(high))
Bout out vss V = v(inp) + vos0 + (v(low) - v(high))*(v(units)*(lsb_low*v(low) + lsb_high*v(high)) + v(extra))
Bstuck stuck vss I = (stuck_at_63 > 0.5 && v(units) > 62.5 && v(units) < 63.5) ? (v(stuck) > 0 ? 1m : -1m) : 0
Rstuck stuck vss 1k
.ends
