islet supply currents, active and in power-down
.include $ROOT/spice/islet_analog.spice
.include $ROOT/spice/islet_logic.spice
.include $ROOT/spice/islet.spice
* A shunt of 1e12 ohm on every node gives the nodes that float in power-down,
* or with the comparator off, a level, so the operating point converges
.option method=gear reltol=1e-3 rshunt=1e12

* Supplies, reference and input, ramped up from zero
.include $ROOT/benches/power_up.inc

* Clock at 4 MHz with edges of about 3 ns, stopped low before the power-down
Bclk clk_source 0 V = {vdd_logic}*v(ramp)*0.5*(1 + tanh(12*sin(2*pi*4e6*(time - 100n))))*(time < 25.7875u)
Rclk clk_source clk 200

* Reset, enable and calibrate, then power down at 26 us with the clock stopped
Vrst rst_source 0 pwl(0 0 1.5u 0 1.502u {vdd_logic})
Rrst rst_source rst_n 200
Ven en_source 0 pwl(0 0 2u 0 2.002u {vdd_logic} 26u {vdd_logic} 26.002u 0)
Ren en_source en 200
Vtest test 0 0
Vmid logic_mid 0 {vdd_logic/2}

* Follower at mid-supply through 1 kohm, 10 pF load
Rin in_source inp 1k
Rfeedback out inn 1
Cload out 0 10p
Csdo sdo 0 5f
Cready ready 0 5f
Csat sat 0 5f

Xdut inp inn out vref clk rst_n en test sdo ready sat vdd vdd_logic 0 islet

* A second analog part, powered up with the logic supply absent
* The logic's outputs sit at 0 V without vdd_logic, so its controls go to
* ground through the drive resistance. Its supply ramps up over 10 us, and
* its reference and input follow at half of it.
Vbare_dd bare_vdd 0 pwl(0 0 1u 0 11u {vdd})
Bbare_mid bare_mid 0 V = v(bare_vdd)/2
Rbare_ref bare_mid bare_ref 1k
Rbare_in bare_mid bare_inp 1k
Rbare_zero 0 bare_zero 500
Xbare bare_inp bare_inn bare_out bare_out bare_ref bare_zero bare_zero bare_zero bare_zero bare_zero bare_zero
+ bare_zero bare_zero bare_zero bare_zero bare_zero bare_zero bare_zero bare_cmp bare_ok
+ bare_vdd 0 0 islet_analog
Cbare_load bare_out 0 10p
Cbare_cmp bare_cmp 0 5f
Rbare_feedback bare_out bare_inn 1

.control
save i(Vdd) i(Vlogic) i(Vbare_dd) xdut.cal logic_mid

* Normal operation after calibration, then power-down
tran 50n 41u

* Print no figure from a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 40.999u
  echo "current: the transient stopped at $&tend s"
  quit 1
end
meas tran finished when v(xdut.cal)=v(logic_mid) fall=1
meas tran active avg i(Vdd) from=23u to=25u
meas tran powered_down avg i(Vdd) from=36u to=41u
meas tran logic_leak avg i(Vlogic) from=36u to=41u
meas tran unpowered_logic avg i(Vbare_dd) from=36u to=41u
let active_ua = active*1e6
let enable_low_na = powered_down*1e9
let logic_absent_na = -unpowered_logic*1e9
let logic_na = logic_leak*1e9

* Judge the larger of the two power-down cases
let pd_na = enable_low_na
if logic_absent_na gt pd_na
  let pd_na = logic_absent_na
end

echo "active_ua = $&active_ua"
echo "pd_na = $&pd_na"
echo "enable_low_na = $&enable_low_na"
echo "logic_absent_na = $&logic_absent_na"
echo "logic_na = $&logic_na"
.endc
.end
