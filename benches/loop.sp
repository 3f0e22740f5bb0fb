islet loop gain in unity gain into 10 pF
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

* Break the loop at inn: the inductor closes it at DC, the capacitor injects
Lbreak out inn 1e6
Cinject inn inject 1
Vinject inject 0 dc 0 ac 1

.control
save out inn
op
ac dec 20 1 1e9

* Print no figure from a sweep that stopped early
let fend = frequency[length(frequency) - 1]
if fend lt 0.999e9
  echo "loop: the sweep stopped at $&fend Hz"
  quit 1
end

let loop_gain = -v(out)/v(inn)
let magnitude = vdb(loop_gain)
let phase = 180/pi*cph(loop_gain)
let unity = 0
meas ac gain_at_1hz find magnitude at=1
meas ac unity when magnitude=0
meas ac phase_at_unity find phase when magnitude=0
if unity le 0
  echo "loop: the loop gain has no unity crossing"
  quit 1
end
let gain_db = gain_at_1hz

* Keep the curve for the datasheet
wrdata loop_gain.dat magnitude phase
let ugb_mhz = unity/1e6
let pm_deg = 180 + phase_at_unity
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
