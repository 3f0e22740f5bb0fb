islet supply currents, active and in power-down
.include $ROOT/spice/islet_analog.spice
.include $ROOT/spice/islet_logic.spice
.include $ROOT/spice/islet.spice
* A shunt of 1e12 ohm on every node gives the nodes that float in power-down,
* or with the comparator off, a level, so the operating point converges
.option method=gear reltol=1e-3 rshunt=1e12

* Supplies and reference, ramped up together in 1 us
* The run starts from zero supplies, as at power-up. An operating point with
* the supplies up does not converge at every corner and sample. The ramp has
* a point every 20 ns, because each point limits the time step, which at a
* few hundred mV of supply otherwise grows past what the devices follow.
* The supplies are measured through zero-volt sources.
Vramp ramp 0 pwl(0 0 0.10u 0.00 0.12u 0.02 0.14u 0.04 0.16u 0.06 0.18u 0.08 0.20u 0.10 0.22u 0.12 0.24u 0.14 0.26u 0.16 0.28u 0.18 0.30u 0.20 0.32u 0.22 0.34u 0.24 0.36u 0.26 0.38u 0.28 0.40u 0.30 0.42u 0.32 0.44u 0.34 0.46u 0.36 0.48u 0.38 0.50u 0.40 0.52u 0.42 0.54u 0.44 0.56u 0.46 0.58u 0.48 0.60u 0.50 0.62u 0.52 0.64u 0.54 0.66u 0.56 0.68u 0.58 0.70u 0.60 0.72u 0.62 0.74u 0.64 0.76u 0.66 0.78u 0.68 0.80u 0.70 0.82u 0.72 0.84u 0.74 0.86u 0.76 0.88u 0.78 0.90u 0.80 0.92u 0.82 0.94u 0.84 0.96u 0.86 0.98u 0.88 1.00u 0.90 1.02u 0.92 1.04u 0.94 1.06u 0.96 1.08u 0.98 1.10u 1.00)
Bdd vdd_source 0 V = {vdd}*v(ramp)
Vdd vdd_source vdd 0
Blogic vdd_logic_source 0 V = {vdd_logic}*v(ramp)
Vlogic vdd_logic_source vdd_logic 0
Bref vref_source 0 V = {vdd/2}*v(ramp)
Rref vref_source vref 1k

* Clock at 4 MHz with edges of about 3 ns, stopped low before the power-down
Bclk clk_source 0 V = {vdd_logic}*0.5*(1 + tanh(12*sin(2*pi*4e6*(time - 100n))))*(time < 25.7875u)
Rclk clk_source clk 200

* Reset, enable and calibrate, then power down at 26 us with the clock stopped
Vrst rst_source 0 pwl(0 0 1.5u 0 1.502u {vdd_logic})
Rrst rst_source rst_n 200
Ven en_source 0 pwl(0 0 2u 0 2.002u {vdd_logic} 26u {vdd_logic} 26.002u 0)
Ren en_source en 200
Vtest test 0 0
Vmid logic_mid 0 {vdd_logic/2}

* Follower at mid-supply through 1 kohm, 10 pF load
Bin in_source 0 V = {vdd/2}*v(ramp)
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
Xbare bare_inp bare_inn bare_out bare_ref bare_zero bare_zero bare_zero bare_zero bare_zero bare_zero
+ bare_zero bare_zero bare_zero bare_zero bare_zero bare_zero bare_zero bare_cmp bare_ok
+ bare_vdd 0 0 islet_analog
Cbare_load bare_out 0 10p
Cbare_cmp bare_cmp 0 5f
Rbare_feedback bare_out bare_inn 1

.control
save i(Vdd) i(Vlogic) i(Vbare_dd) xdut.cal logic_mid

* Normal operation after calibration, then power-down
tran 50n 41u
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
