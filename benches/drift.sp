islet offset drift after a calibration at 27 C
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
* Code sources, set by the search below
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
option temp=27

* Search the code at 27 C as the logic does: the sign at code zero, then each
* magnitude bit from the MSB with the half sink on, kept while the offset
* keeps its sign. Operating points stand in for the comparator decisions.
* Results pass between analyses in shell variables, because each op opens a
* new plot. A failed op opens none, or an empty one, which the checks after
* each op find.
set before = "$curplot"
op
strcmp same_plot "$curplot" "$before"
set points = ""
let found = length(v(out))
set points = "$&found"
strcmp no_points "$points" ""
if $same_plot = 0 or $no_points = 0
  echo "drift: an operating point did not converge"
  quit 1
end
let result = v(run)
set high = "$&result"
let result = (v(out) - v(inp)) gt 0
set sign = "$&result"
let result = $sign*$high
set level = "$&result"
alter Vsign dc=$level
alter Vhalf dc=$high
foreach bit 6 5 4 3 2 1 0
  alter Vb$bit dc=$high
  set before = "$curplot"
  op
  strcmp same_plot "$curplot" "$before"
  set points = ""
  let found = length(v(out))
  set points = "$&found"
  strcmp no_points "$points" ""
  if $same_plot = 0 or $no_points = 0
    echo "drift: an operating point did not converge"
    quit 1
  end
  let result = (((v(out) - v(inp)) gt 0) eq $sign)*$high
  set level = "$&result"
  alter Vb$bit dc=$level
end
alter Vhalf dc=0

* Hold the code across temperature
* Each sweep steps out from 27 C, so every point starts from the solution of
* the one before. An operating point taken from scratch at 85 C failed in
* one of eight samples at tt.
set points = ""
dc temp 27 85 5.8
let swept = length(v(out))
set points = "$&swept"
strcmp no_points "$points" ""
if $no_points = 0
  echo "drift: the sweep to 85 C did not run"
  quit 1
end
if $points lt 11
  echo "drift: the sweep to 85 C stopped after $points points"
  quit 1
end
let offset = (v(out) - v(inp))*1e6
let result = offset[0]
set room = "$&result"
let result = offset[10]
set hot = "$&result"

set points = ""
dc temp 27 -40 -6.7
let swept = length(v(out))
set points = "$&swept"
strcmp no_points "$points" ""
if $no_points = 0
  echo "drift: the sweep to -40 C did not run"
  quit 1
end
if $points lt 11
  echo "drift: the sweep to -40 C stopped after $points points"
  quit 1
end
let offset = (v(out) - v(inp))*1e6
let result = offset[10]
set cold = "$&result"

let cold_slope = abs($room - $cold)/67
let hot_slope = abs($hot - $room)/58
let uv_per_c = cold_slope
if hot_slope gt cold_slope
  let uv_per_c = hot_slope
end
let room_uv = $room
echo "uv_per_c = $&uv_per_c"
echo "room_uv = $&room_uv"
.endc
.end
