islet_pair gain, loads and taps, for the model
.option method=gear reltol=1e-4 rshunt=1e12

* Supplies, reference and controls in normal operation
Vdd vdd_source 0 {vdd}
Vload vdd_source vdd 0
Vref vref 0 {vdd/2}
Vcal cal 0 0
Vcal_n cal_n 0 {vdd}
Vpre pre 0 0
Vpre_n pre_n 0 {vdd}
Vout out 0 {vdd/2}

* Bias from the bias cell, running
Vlogic vdd_logic 0 {vdd_logic}
Vpd_n pd_n 0 {vdd}
Vpd pd 0 0
Xbias pd_n pd vbn vcasn vbp bias_ok vdd_source vdd_logic 0 islet_bias

* Differential input around mid-supply
Vinp inp 0 dc {vdd/2} ac 0.5
Vinn inn 0 dc {vdd/2} ac 0.5 180

* Test currents into the left drain and the left tap
Idrain dl 0 dc 0 ac 0
Itap tapl 0 dc 0 ac 0

Xdut inp inn vref cal cal_n pre pre_n out vbn vcasn dl dr tapl tapr vdd 0 islet_pair

* Next stage: the input devices of the folded cascode, and the routes
XMil fl dl el 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
XMir fr dr er 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
Vfl fl 0 {vdd - 0.6}
Vfr fr 0 {vdd - 0.6}
Iel el 0 4u
Ier er 0 4u
Xroutes dl dr tapl tapr vbn vcasn inp inn out 0 islet_routes

.control
save dl dr tapl tapr i(vload)
op
let tail_ua = 1e6 * i(vload)
let drain_level = v(dl)
let tap_level = v(tapl)
echo "tail_ua = $&tail_ua"
echo "drain_v = $&drain_level"
echo "tap_v = $&tap_level"

* Stage-one gain and pole from the differential input
ac dec 40 1k 1g
let gain = abs(v(dl) - v(dr))
let a1 = -1
let pole_hz = -1
meas ac a1 find gain at=1k
let corner_gain = a1 / sqrt(2)
meas ac pole_hz when gain=corner_gain
let pole_mhz = pole_hz / 1e6
echo "a1 = $&a1"
echo "pole_mhz = $&pole_mhz"

* Load resistance seen by a current into the drain
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @idrain[acmag] = 1
ac lin 1 1k 1k
let drain_kohm = abs(v(dl) - v(dr)) / 1e3
echo "load_kohm = $&drain_kohm"
set load_kohm = "$&drain_kohm"

* Same for a current into the tap
alter @idrain[acmag] = 0
alter @itap[acmag] = 1
ac lin 1 1k 1k
let tap_ratio = abs(v(dl) - v(dr)) / ($load_kohm * 1e3)
echo "tap_ratio = $&tap_ratio"
.endc
.end
