* Stand-in for islet_bias
* While vdd is above 0.9 of its nominal value and pd_n above half of vdd, vbn
* rises to vbn_final with the time constant tau, times 1 + wobble sin(2 pi 1 MHz t).
* bias_ok rises once vbn passes 0.97 of its final value. The cell draws
* run_current when on and pd_current when off.
.subckt islet_bias pd_n pd vbn vcasn vbp bias_ok vdd vdd_logic vss
Bon on vss V = 0.25*(1 + tanh((v(vdd) - 0.9*vdd)/1m))*(1 + tanh((v(pd_n) - 0.5*v(vdd))/1m))
Bstate vss state I = v(on)*(1 - v(state))/tau - (1 - v(on))*v(state)/10n
Cstate state vss 1
Bvbn vbn vss V = vbn_final*v(state)*(1 + wobble*sin(2*pi*1e6*time))
Bvcasn vcasn vss V = 0.6*v(vdd) + 12m
Bvbp vbp vss V = v(vdd) - 0.8*v(state)
Bok bias_ok vss V = v(vdd_logic)*0.5*(1 + tanh((v(state) - 0.97)/1m))
Bsupply vdd vss I = pd_current + (run_current - pd_current)*v(on)
.ends
