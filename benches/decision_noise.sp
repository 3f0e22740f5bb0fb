islet decision noise, amplifier in the preset state of a calibration
.include $ROOT/spice/islet_analog.spice
* A shunt of 1e12 ohm on every node gives the nodes that float in power-down,
* or with the comparator off, a level, so the operating point converges
.option method=gear reltol=1e-4 rshunt=1e12
* KLU breaks .noise, so the deck keeps the default solver

* Supplies, and the reference that carries the input of the noise analysis
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Vref vref_source 0 dc {vdd/2} ac 1
Rref vref_source vref 1k

* Logic-level controls in the preset state, code zero
* cal ties both gates to vref through the shunt switches and pre closes the
* follower through its own switch, so the noise sees the sources of a decision.
Vrun run 0 {vdd_logic}
Rpd run pd_n_l 500
Rcal run cal_l 500
Rpre run pre_l 500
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

* Input pins as in the cal bench, open by the series switches
Vin in_source 0 {vdd/2}
Rin in_source inp 1k
Rfeedback out inn 1

.control
noise v(out) Vref dec 20 10 100meg
setplot noise1

* Print no figure from a sweep that stopped early
let f = frequency
let fend = f[length(f) - 1]
if fend lt 0.999e8
  echo "decision_noise: the sweep stopped at $&fend Hz"
  quit 1
end

* Weight the input density by the integration window
* A decision integrates for five cycles (1.25 us), which weights the input
* noise by sinc squared, so its rms sums the density over frequency with
* that weight.
let window = 1.25e-6
let x = pi*f*window
let weight = (sin(x)/x)^2
let density2 = inoise_spectrum^2*weight
let points = length(f)
let total = 0
let k = 1
while k < points
  let total = total + 0.5*(density2[k] + density2[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let decision_uv = 3*sqrt(total)*1e6
echo "decision_uv = $&decision_uv"
.endc
.end
