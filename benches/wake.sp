islet wake-up from a long power-down, follower into 10 pF
.include $ROOT/spice/islet_analog.spice
* A shunt of 1e12 ohm on every node gives the nodes that float in power-down,
* or with the comparator off, a level, so the operating point converges
.option method=gear reltol=1e-4 rshunt=1e12

* Supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Vref vref_source 0 {vdd/2}
Rref vref_source vref 1k

* Logic-level controls at normal operation, code zero, through a drive resistance
* The operating point is the steady power-down state, which a long power-down leaves
Vrun run 0 pwl(0 0 1u 0 1.003u {vdd_logic})
Rpd run pd_n_l 500
Rcal 0 cal_l 500
Rpre 0 pre_l 500
Rstrobe 0 strobe_l 500
Rhalf 0 half_l 500
Rsign 0 sign_l 500
Rb0 0 mag0_l 500
Rb1 0 mag1_l 500
Rb2 0 mag2_l 500
Rb3 0 mag3_l 500
Rb4 0 mag4_l 500
Rb5 0 mag5_l 500
Rb6 0 mag6_l 500

Xdut inp inn out vref pd_n_l cal_l pre_l strobe_l half_l sign_l mag0_l mag1_l mag2_l mag3_l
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
tran 2n 6u
meas tran released when v(pd_n_l)=v(logic_mid) rise=1
meas tran final avg v(out) from=5.5u to=6u
let band = 0.001*final
let error = abs(v(out) - final)
meas tran settled when error=$&band fall=last
let t_us = (settled - released)*1e6
echo "t_us = $&t_us"
.endc
.end
