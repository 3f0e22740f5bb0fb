islet_pair stage-one gain and bandwidth
.option method=gear reltol=1e-4

* Supplies, reference and controls in normal operation
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Vcal cal 0 0
Vcal_n cal_n 0 {vdd}
Vpre pre 0 0
Vpre_n pre_n 0 {vdd}
Vout out 0 {vdd/2}

* Tail bias, 3.5 uA into a diode of the bias cell's 4u/9u size
Ibias vdd vbn 3.48u
XMbias vbn vbn 0 0 sg13_hv_nmos w=4u l=9u ng=2 m=1
Vcasn vcasn 0 {0.6*vdd}

* Differential input around mid-supply
Vinp inp 0 dc {vdd/2} ac 0.5
Vinn inn 0 dc {vdd/2} ac 0.5 180

Xdut inp inn vref cal cal_n pre pre_n out vbn vcasn dl dr tapl tapr vdd 0 islet_pair

* Next stage: the input devices of the folded cascode, and the routes to the
* second stage and the trim array as the level above estimates them
XMil fl dl el 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
XMir fr dr er 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
Vfl fl 0 {vdd - 0.6}
Vfr fr 0 {vdd - 0.6}
Iel el 0 4u
Ier er 0 4u
Cdl dl 0 15f
Cdr dr 0 15f
Ctapl tapl 0 10f
Ctapr tapr 0 10f

.control
save dl dr tapl tapr
ac dec 40 1k 1g
let gain = abs(v(dl) - v(dr))
meas ac a1 find gain at=1k
let corner_gain = a1 / sqrt(2)
meas ac pole_hz when gain = corner_gain
if pole_hz > 0
  let a1_db = 20*log10(a1)
  let pole_mhz = pole_hz / 1e6
  echo "a1_db = $&a1_db"
  echo "pole_mhz = $&pole_mhz"
end
.endc
.end
