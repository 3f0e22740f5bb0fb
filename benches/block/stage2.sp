islet_stage2 phase at the loop's crossing into 10 pF
.option method=gear reltol=1e-4

* Supplies, reference and controls in normal operation
Vdd vdd 0 {vdd}
Vref vref_source 0 {vdd/2}
Rref vref_source vref 1k
Vcal cal 0 0
Vcal_n cal_n 0 {vdd}
Vpre pre 0 0
Vpre_n pre_n 0 {vdd}
Vpd pd 0 0
Vmid mid 0 {vdd/2}

* Bias line, 5 uA into a diode of the output device's reference size
XMref vbp vbp vdd vdd sg13_hv_pmos w=10u l=4u ng=1 m=1
Iref vbp 0 5u

* Stage one as a Norton source: 10 uA a side into 54 kohm of rppd from vdd,
* as the pair's loads, and half of a 280 uS transconductance on each side
XRdl vdd dl 0 rppd w=2u l=416u m=1 b=0
XRdr vdd dr 0 rppd w=2u l=416u m=1 b=0
Idl dl 0 10u
Idr dr 0 10u
Vin in 0 dc 0 ac 1
Gdl dl 0 in 0 140u
Gdr 0 dr in 0 140u

* Hold out at mid-supply through dl with a servo far below every AC frequency
Rslow out out_slow 1g
Cslow out_slow 0 1
Gservo 0 dl out_slow mid 1m

Xdut dl dr out cal cal_n pre pre_n pd vbp vref vdd 0 islet_stage2

* Load, and the routes that the level above estimates
Cload out 0 10p
Cout out 0 30f
Cdl dl 0 5f
Cdr dr 0 5f

.control
save dl dr out mid
op

* Measure nothing about an output that the servo did not bring to mid-supply
let servo_mv = 1e3 * (v(out) - v(mid))
if abs(servo_mv) gt 50
  echo "stage2: out is $&servo_mv mV from mid-supply"
  quit 1
end
ac dec 40 10 1g

* Print no figure from a sweep that stopped early
let fend = frequency[length(frequency) - 1]
if fend lt 0.999e9
  echo "stage2: the sweep stopped at $&fend Hz"
  quit 1
end

* Stage-two gain from the stage-one difference, and the loop it makes with a
* flat stage one of the stand-in's gain
let stage_two = v(out) / (v(dr) - v(dl))
let stage_one = abs(v(dr) - v(dl))
let phase = 180/pi*cph(stage_two)
let a1 = 0
let unity = 0
meas ac a1 find stage_one at=1k
let loop = a1 * abs(stage_two)
meas ac unity when loop=1 fall=1
if unity le 0
  echo "stage2: the loop gain has no unity crossing"
  quit 1
end
meas ac phase_unity find phase at=$&unity
let a2_low = abs(stage_two[0])
let a2_db = 20*log10(a2_low)
let unity_mhz = unity/1e6
let pm_deg = 180 + phase_unity
echo "a1 = $&a1"
echo "a2_db = $&a2_db"
echo "unity_mhz = $&unity_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
