* Stand-in for islet_bias
* While vdd is above 0.9 of its nominal value and pd_n above half of vdd, vbn
* rises to vbn_final with the time constant tau, times 1 + wobble sin(2 pi 1 MHz t).
* bias_ok rises once vbn passes ok_fraction of its final value. It also sits
* at novdd_level of vdd_logic while vdd is below 0.2 V, and at dip_level
* while vdd is between 1 V and 2.5 V. In power-down, vbn sits at
* pd_vbn_level, vcasn drops by pd_vcasn_drop and vbp by pd_vbp_drop from
* vdd. The cell draws run_current when on and pd_current when off. After
* stop_at the node stuck has no solution, which stops the transient.
.subckt islet_bias pd_n pd vbn vcasn vbp bias_ok vdd vdd_logic vss
Bon on vss V = 0.25*(1 + tanh((v(vdd) - 0.9*vdd)/1m))*(1 + tanh((v(pd_n) - 0.5*v(vdd))/1m))
Bstate vss state I = v(on)*(1 - v(state))/tau - (1 - v(on))*v(state)/10n
Cstate state vss 1
Bvbn vbn vss V = vbn_final*v(state)*(1 + wobble*sin(2*pi*1e6*time)) + pd_vbn_level*(1 - v(on))
Bvcasn vcasn vss V = 0.6*v(vdd) + 12m - pd_vcasn_drop*(1 - v(on))
Bvbp vbp vss V = v(vdd) - 0.8*v(state) - pd_vbp_drop*(1 - v(on))
Bok bias_ok vss V = v(vdd_logic)*max(0.5*(1 + tanh((v(state) - ok_fraction)/1m)),
+ max(novdd_level*(v(vdd) < 0.2), dip_level*(v(vdd) > 1 && v(vdd) < 2.5)))
Bsupply vdd vss I = pd_current + (run_current - pd_current)*v(on)
Bstuck stuck vss V = time > stop_at ? v(stuck) + 1 : 0
Rstuck stuck vss 1k
.ends
