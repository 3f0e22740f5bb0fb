islet untrimmed offset, follower at code zero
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
Vrun run 0 {vdd_logic}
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

Xdut inp inn out out vref pd_n_l cal_l pre_l strobe_l half_l sign_l mag0_l mag1_l mag2_l mag3_l
+ mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic 0 islet_analog
Cload out 0 10p
Ccmp cmp 0 5f

* Input at mid-supply through 1 kohm
Vin in_source 0 {vdd/2}
Rin in_source inp 1k

* Follower
Rfeedback out inn 1

.control
save out inp
tran 10n 12u

* Print no figure from a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 11.999u
  echo "raw: the transient stopped at $&tend s"
  quit 1
end
meas tran out_mean avg v(out) from=10u to=12u
meas tran in_mean avg v(inp) from=10u to=12u
let vos_uv = abs(out_mean - in_mean)*1e6
let signed_uv = (out_mean - in_mean)*1e6
echo "vos_uv = $&vos_uv"
echo "signed_uv = $&signed_uv"
.endc
.end
