islet_stage2 gain, Miller rate, slew and swing, for the model
.option method=gear reltol=1e-4 rshunt=1e12

* Supplies and reference
Vdd vdd 0 {vdd}
Vref vref_source 0 {vdd/2}
Rref vref_source vref 1k

* Bias line from the running bias cell, switched onto vbp at the release. The
* bias cell holds vbp at vdd in power-down, and its own wake is in the bias deck.
Vlogic vdd_logic 0 {vdd_logic}
Vpd_n pd_n_bias 0 {vdd}
Vpd pd_bias 0 0
Xbias pd_n_bias pd_bias vbn vcasn vbp_ref bias_ok vdd vdd_logic 0 islet_bias
Vawake awake 0 1
Vrelease release 0 PWL(0 0 1u 0 1.005u 1)
Benable enable 0 V = max(v(awake), v(release))
Bvbp vbp 0 V = v(vdd) - v(enable) * (v(vdd) - v(vbp_ref))
Bpd pd_drive 0 V = v(vdd) * (1 - v(enable))
Rpd pd_drive pd 500

* Calibration controls, set from .control
Vcal cal 0 0
Vcal_n cal_n 0 {vdd}
Vpre pre 0 0
Vpre_n pre_n 0 {vdd}

* Stage-one outputs at the pair's level. A slow servo on dl holds out at
* mid-supply for the AC runs, and the transient drives a differential step.
Vgain gain 0 1
Vsmall small 0 0 ac 1
Vdrive drive 0 0
Vlarge large 0 {drive_v}
Vhold_level hold_level 0 0
Bstep step 0 V = v(small) + v(drive) * v(large)
Rslow out out_slow 1g
Cslow out_slow 0 1
Bdl dl 0 V = {drain_v} + v(gain) * (v(out_slow) - {vdd/2}) - v(step) / 2
Bdr dr 0 V = {drain_v} + v(step) / 2

Xdut dl dr out cal cal_n pre pre_n pd vbp vref vdd 0 islet_stage2
Xroutes_out out vbp vref 0 bias_ok 0 islet_routes_out
Cload out 0 10p

* Hold out at a known level in power-down, ground for the rise and vdd for the fall
Bhold out 0 I = (1 - v(enable)) * (v(out) - v(hold_level)) / 1k

.control
save out out_slow vdd
op
let supply = v(vdd)
set supply = "$&supply"
let servo_mv = 1e3 * (v(out) - supply / 2)
echo "servo_mv = $&servo_mv"

* Gain to out from the stage-one difference, Cc in
ac dec 20 1 1g
let magnitude = abs(v(out))
let loop = stage_one_gain * magnitude
let phase = 180/pi*cph(v(out))
meas ac gain_low find magnitude at=10
meas ac gain_mid find magnitude at=100k
meas ac unity when loop=1
meas ac phase_unity find phase at=$&unity
let a2_db = 20*log10(gain_low)
let miller_mhz = gain_mid * 0.1
let excess = -90 - phase_unity
let p2_mhz = unity / 1e6 / tan(excess*pi/180)
let unity_mhz = unity / 1e6
echo "a2_db = $&a2_db"
echo "miller_mhz = $&miller_mhz"
echo "unity_mhz = $&unity_mhz"
echo "excess_deg = $&excess"
echo "p2_mhz = $&p2_mhz"

* Integration rate with Cc switched out, as in calibration
alter vcal dc = $supply
alter vcal_n dc = 0
ac lin 1 100k 100k
let cal_mhz = abs(v(out)) * 0.1
echo "cal_mhz = $&cal_mhz"
alter vcal dc = 0
alter vcal_n dc = $supply

* Wake from power-down with a step that drives out up
alter vgain dc = 0
alter vdrive dc = 1
alter vawake dc = 0
tran 1n 4u 0 5n

* Print no figure from a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 3.999u
  echo "stage2: the transient stopped at $&tend s"
  quit 1
end

* Slew between a quarter and half of the supply, and the dead time before it
let low_level = 0.25 * $supply
let mid_level = 0.5 * $supply
let rise_low = -1
let rise_mid = -1
let out_high = -1
meas tran rise_low when v(out)=$&low_level rise=1 td=1u
meas tran rise_mid when v(out)=$&mid_level rise=1 td=1u
meas tran out_high avg v(out) from=3.5u to=4u
let slew_rise = (mid_level - low_level) / (rise_mid - rise_low) / 1e6
let dead_us = (rise_low - 1u) * 1e6 - low_level / slew_rise
echo "out_high_v = $&out_high"
echo "slew_rise = $&slew_rise"
echo "dead_us = $&dead_us"

* Wake again from out at vdd with the step reversed, so out falls
let reversed = -drive_v
alter vlarge dc = $&reversed
alter vhold_level dc = $supply
tran 1n 4u 0 5n
let tend = time[length(time) - 1]
if tend lt 3.999u
  echo "stage2: the falling transient stopped at $&tend s"
  quit 1
end

* Slew between 0.6 and 0.5 of the supply, on the Miller line, and the
* headroom below the start that this line extrapolates to at the release
let upper_level = 0.6 * $supply
let mid_level = 0.5 * $supply
let fall_upper = -1
let fall_mid = -1
meas tran fall_upper when v(out)=$&upper_level fall=1 td=1u
meas tran fall_mid when v(out)=$&mid_level fall=1 td=1u
let slew_fall = (upper_level - mid_level) / (fall_mid - fall_upper) / 1e6
let headroom_fall = $supply - mid_level - slew_fall * (fall_mid - 1u) * 1e6
echo "slew_fall = $&slew_fall"
echo "headroom_fall_v = $&headroom_fall"
.endc
.end
