* Stand-in for islet_analog waking from power-down
* Once pd_n_l passes half of vdd_logic, out rises from 0 V to vdd/2 with a
* time constant set by the code (tau_zero, or tau_sign_low and tau_sign_high
* at full scale), plus a tail of tail times vdd/2 that decays with tail_tau,
* plus a drift in V/s.
.subckt islet_analog inp inn out fb vref pd_n_l cal_l pre_l strobe_l half_l sign_l
+ mag0_l mag1_l mag2_l mag3_l mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic vss
Bawake awake vss V = v(pd_n_l) > 0.5*vdd_logic ? 1 : 0
Btau tau vss V = v(mag0_l) < 0.5*vdd_logic ? tau_zero : (v(sign_l) > 0.5*vdd_logic ? tau_sign_high : tau_sign_low)
Bmain vss main I = v(awake) > 0.5 ? (0.5*vdd - v(main))/v(tau) : -v(main)/1n
Cmain main vss 1
Btail vss tail I = v(awake) > 0.5 ? -v(tail)/tail_tau : (tail*0.5*vdd - v(tail))/1n
Ctail tail vss 1
Bout out vss V = v(main) + v(tail) + drift*time
.ends
