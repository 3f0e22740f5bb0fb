islet trim steps at the carries of the code
.include $ROOT/spice/islet_analog.spice
* A shunt of 1e12 ohm on every node gives the nodes that float in power-down,
* or with the comparator off, a level, so the operating point converges
.option method=gear reltol=1e-6 vntol=1e-9 rshunt=1e12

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
* Code sources, set from .control
Vhalf half_source 0 0
Rhalf half_source half_l 500
Vsign sign_source 0 0
Rsign sign_source sign_l 500
Vb0 b0_source 0 0
Rb0 b0_source mag0_l 500
Vb1 b1_source 0 0
Rb1 b1_source mag1_l 500
Vb2 b2_source 0 0
Rb2 b2_source mag2_l 500
Vb3 b3_source 0 0
Rb3 b3_source mag3_l 500
Vb4 b4_source 0 0
Rb4 b4_source mag4_l 500
Vb5 b5_source 0 0
Rb5 b5_source mag5_l 500
Vb6 b6_source 0 0
Rb6 b6_source mag6_l 500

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
save out inp run

* Offset at each code of both signs
* Operating points stand in for the follower's settled output. Results pass
* between analyses in shell variables, because each op opens a new plot.
set before = "$curplot"
op
strcmp same_plot "$curplot" "$before"
set points = ""
let found = length(v(out))
set points = "$&found"
strcmp no_points "$points" ""
if $same_plot = 0 or $no_points = 0
  echo "trim_step: no operating point at code zero"
  quit 1
end
let result = v(run)
set high = "$&result"
foreach sign 0 1
  let result = $sign*$high
  set level = "$&result"
  alter Vsign dc=$level
  foreach code 0 15 16 31 32 63 64
    let rest = $code
    foreach bit 6 5 4 3 2 1 0
      let weight = 2^$bit
      let set_bit = rest ge weight
      let rest = rest - set_bit*weight
      let result = set_bit*$high
      set level = "$&result"
      alter Vb$bit dc=$level
    end
    set before = "$curplot"
    op
    strcmp same_plot "$curplot" "$before"
    set points = ""
    let found = length(v(out))
    set points = "$&found"
    strcmp no_points "$points" ""
    if $same_plot = 0 or $no_points = 0
      echo "trim_step: no operating point at code $code, sign $sign"
      quit 1
    end
    let result = (v(out) - v(inp))*1e6
    set o$sign$code = "$&result"
  end
end

* Step errors against the mean step from code 0 to 64, each sign
let lsb_plus_uv = abs($o064 - $o00)/64
let lsb_minus_uv = abs($o164 - $o10)/64
let error16_plus_uv = abs(abs($o016 - $o015) - lsb_plus_uv)
let error16_minus_uv = abs(abs($o116 - $o115) - lsb_minus_uv)
let error32_plus_uv = abs(abs($o032 - $o031) - lsb_plus_uv)
let error32_minus_uv = abs(abs($o132 - $o131) - lsb_minus_uv)
let error64_plus_uv = abs(abs($o064 - $o063) - lsb_plus_uv)
let error64_minus_uv = abs(abs($o164 - $o163) - lsb_minus_uv)
echo "lsb_plus_uv = $&lsb_plus_uv"
echo "lsb_minus_uv = $&lsb_minus_uv"
echo "error16_plus_uv = $&error16_plus_uv"
echo "error16_minus_uv = $&error16_minus_uv"
echo "error32_plus_uv = $&error32_plus_uv"
echo "error32_minus_uv = $&error32_minus_uv"
echo "error64_plus_uv = $&error64_plus_uv"
echo "error64_minus_uv = $&error64_minus_uv"

* Judge the worse sign
let step16_uv = error16_plus_uv
if error16_minus_uv gt step16_uv
  let step16_uv = error16_minus_uv
end
let step32_uv = error32_plus_uv
if error32_minus_uv gt step32_uv
  let step32_uv = error32_minus_uv
end
let step64_uv = error64_plus_uv
if error64_minus_uv gt step64_uv
  let step64_uv = error64_minus_uv
end
echo "step16_uv = $&step16_uv"
echo "step32_uv = $&step32_uv"
echo "step64_uv = $&step64_uv"
.endc
.end
