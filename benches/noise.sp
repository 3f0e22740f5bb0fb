islet input noise, follower at mid-supply
.include $ROOT/spice/islet_analog.spice
* A shunt of 1e12 ohm on every node gives the nodes that float in power-down,
* or with the comparator off, a level, so the operating point converges
.option method=gear reltol=1e-4 rshunt=1e12
* KLU breaks .noise, so the deck keeps the default solver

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
Vin in_source 0 dc {vdd/2} ac 1
Rin in_source inp 1k

* Follower
Rfeedback out inn 1

.control
noise v(out) Vin dec 20 10 100meg
setplot noise1

* Print no figure from a sweep that stopped early
let f = frequency
let fend = f[length(f) - 1]
if fend lt 0.999e8
  echo "noise: the sweep stopped at $&fend Hz"
  quit 1
end

* Read the density at 10 kHz, a point of the sweep
let k = 0
while f[k] lt 9999
  let k = k + 1
end
if abs(f[k] - 1e4) gt 1
  echo "noise: 10 kHz is not a point of the sweep"
  quit 1
end
let en_nv = inoise_spectrum[k]*1e9

* Keep the density for the datasheet
wrdata input_noise.dat inoise_spectrum
echo "en_nv = $&en_nv"
.endc
.end
