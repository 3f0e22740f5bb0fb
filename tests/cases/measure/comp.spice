* Stand-in for islet_comp
* While cal is high, cmp takes the sign of v(inp) - v(inn) - vos, held as
* the strobe rises, once the strobe has been high for delay_small
* (delay_large above 30 mV of input), plus fall_extra for a decision to 0,
* and holds it until the next strobe.
* invert_large set inverts the decision above 30 mV. Each strobe pushes the
* charges kick_p and kick_n into inp and inn, as t/tau^2 exp(-t/tau) with
* tau = 3 ns. While cal is low, cmp sits at off_before up to 20 us and at
* off_after from then on, or at off_vbp0 with vbp at vss. The supply
* currents follow the same states. After stop_at the node stuck has no
* solution, which stops the transient.
.subckt islet_comp inp inn strobe strobe_n cal cal_n vbp cmp vdd vdd_logic vss
Bon on vss V = v(cal) > 0.5*v(vdd) ? 1 : 0
Bhigh high vss V = v(strobe) > 0.5*v(vdd) ? 1 : 0
Bsince vss since I = v(high) > 0.5 ? 1 : -10*v(since)
Csince since vss 1n
Bheld vss held I = v(high) > 0.5 ? 0 : 0.01*(v(inp) - v(inn) - v(held))
Cheld held vss 1p
Blarge large vss V = abs(v(held)) > 30m ? 1 : 0
Bdecision decision vss V = ((v(held) > vos) != (invert_large*v(large) > 0.5)) ? 1 : 0
Bdelay delay vss V = 1e9*((v(large) > 0.5 ? delay_large : delay_small) + (v(decision) > 0.5 ? 0 : fall_extra))
Blatch vss latch I = v(on) < 0.5 ? -0.01*v(latch) : (v(high) > 0.5 && v(since) > v(delay) ? 0.01*(v(decision) - v(latch)) : 0)
Clatch latch vss 1p
Bidle idle vss V = v(vbp) < 0.1 ? off_vbp0 : (time < 20u ? off_before : off_after)
Bcmp cmp vss V = v(on) > 0.5 ? v(vdd_logic)*v(latch) : v(idle)
Bkickp vss inp I = v(high) > 0.5 ? kick_p*1.111111e8*v(since)*exp(-v(since)/3) : 0
Bkickn vss inn I = v(high) > 0.5 ? kick_n*1.111111e8*v(since)*exp(-v(since)/3) : 0
Bsupply vdd vss I = v(on) > 0.5 ? on_hv : (v(vbp) < 0.1 ? off_vbp0_hv : (time < 20u ? off_before_hv : off_after_hv))
Blogic vdd_logic vss I = v(on) > 0.5 ? on_lv : off_lv
Bstuck stuck vss V = time > stop_at ? v(stuck) + 1 : 0
Rstuck stuck vss 1k
.ends
