islet_trim weights of each bit, for the model
.option method=gear reltol=1e-4 rshunt=1e12

* Supply
Vdd vdd 0 {vdd}

* Bias from the bias cell, running
Vlogic vdd_logic 0 {vdd_logic}
Vpd_n pd_n 0 {vdd}
Vpd pd 0 0
Xbias pd_n pd vbn vcasn vbp bias_ok vdd vdd_logic 0 islet_bias

* Outputs held at the levels of the pair's drains and taps
Vtapl tapl 0 {tap_v}
Vtapr tapr 0 {tap_v}
Vdl dl 0 {drain_v}
Vdr dr 0 {drain_v}

* Sign high steers the bits to the right side and the half sink to the left
Vsign sign 0 {vdd}
Vsign_n sign_n 0 0
Vhalf half 0 0
Vhalf_n half_n 0 {vdd}

* Bits, set from .control
Vb0 b0 0 0
Vb0_n b0_n 0 {vdd}
Vb1 b1 0 0
Vb1_n b1_n 0 {vdd}
Vb2 b2 0 0
Vb2_n b2_n 0 {vdd}
Vb3 b3 0 0
Vb3_n b3_n 0 {vdd}
Vb4 b4 0 0
Vb4_n b4_n 0 {vdd}
Vb5 b5 0 0
Vb5_n b5_n 0 {vdd}
Vb6 b6 0 0
Vb6_n b6_n 0 {vdd}

Xdut sign sign_n b0 b0_n b1 b1_n b2 b2_n b3 b3_n b4 b4_n b5 b5_n b6 b6_n half half_n
+ vbn vcasn tapl tapr dl dr vdd 0 islet_trim
Xroutes dl dr tapl tapr vbn vcasn inp inn fb 0 islet_routes

.control
* Keep the currents at code zero in variables, because every op starts a plot of its own
op
let supply = v(vdd)
set supply = "$&supply"
let current = i(vdr)
set drain_zero = "$&current"
let current = i(vtapr)
set tap_zero = "$&current"
let current = i(vdl)
set drain_other_zero = "$&current"
let current = i(vtapl)
set tap_other_zero = "$&current"

* Turn each bit on alone
foreach bit 0 1 2 3 4 5 6
  alter vb$bit dc = $supply
  alter vb{$bit}_n dc = 0
  op
  let drain_na = 1e9 * ($drain_zero - i(vdr))
  let tap_na = 1e9 * ($tap_zero - i(vtapr))
  echo "drain{$bit}_na = $&drain_na"
  echo "tap{$bit}_na = $&tap_na"
  alter vb$bit dc = 0
  alter vb{$bit}_n dc = $supply
end

* The half sink alone, on the other side
alter vhalf dc = $supply
alter vhalf_n dc = 0
op
let drain_na = 1e9 * ($drain_other_zero - i(vdl))
let tap_na = 1e9 * ($tap_other_zero - i(vtapl))
echo "drain_half_na = $&drain_na"
echo "tap_half_na = $&tap_na"
.endc
.end
