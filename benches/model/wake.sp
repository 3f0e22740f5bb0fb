islet wake-up from a long power-down on transistors, for the model
* A shunt of 1e12 ohm on every node gives the nodes that float in power-down,
* or with the comparator off, a level, so the operating point converges
.option method=gear reltol=1e-4 rshunt=1e12

* Code held through the power-down, set from .control
* code_sign 1 steers the trim to the other side, code_full 1 sets all seven
* magnitude bits.
.param code_sign=0
.param code_full=0

* Supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Vref vref_source 0 {vdd/2}
Rref vref_source vref 1k

* Logic-level controls through a drive resistance
* The operating point is the steady power-down state, which a long power-down leaves
Vrun run 0 pwl(0 0 1u 0 1.003u {vdd_logic})
Rpd run pd_n_l 500
Rcal 0 cal_l 500
Rpre 0 pre_l 500
Rstrobe 0 strobe_l 500
Rhalf 0 half_l 500
Vsign sign_source 0 {code_sign*vdd_logic}
Rsign sign_source sign_l 500
Vmag mag_source 0 {code_full*vdd_logic}
Rb0 mag_source mag0_l 500
Rb1 mag_source mag1_l 500
Rb2 mag_source mag2_l 500
Rb3 mag_source mag3_l 500
Rb4 mag_source mag4_l 500
Rb5 mag_source mag5_l 500
Rb6 mag_source mag6_l 500

Xdut inp inn out out vref pd_n_l cal_l pre_l strobe_l half_l sign_l mag0_l mag1_l mag2_l mag3_l
+ mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic 0 islet_analog
Cload out 0 10p
Ccmp cmp 0 5f

* Input at mid-supply through 1 kohm
Vin in_source 0 {vdd/2}
Rin in_source inp 1k

* Follower
Vmid logic_mid 0 {vdd_logic/2}
Rfeedback out inn 1

.control
save out pd_n_l logic_mid

* Wake at code zero, then at full scale of each sign (+127 and -127)
foreach code zero plus minus
  alterparam code_full = 0
  alterparam code_sign = 0
  strcmp is_zero $code zero
  strcmp is_minus $code minus
  if $is_zero ne 0
    alterparam code_full = 1
  end
  if $is_minus = 0
    alterparam code_sign = 1
  end
  reset
  tran 2n 6u

  * Write no waveform from a transient that stopped early
  let tend = time[length(time) - 1]
  if tend lt 5.999u
    echo "wake: the transient at code $code stopped at $&tend s"
    quit 1
  end

  * Write out and the release as a share of the logic swing
  let released = v(pd_n_l) / (2 * v(logic_mid))
  wrdata wake_{$code}.txt v(out) released
end
.endc
.end
