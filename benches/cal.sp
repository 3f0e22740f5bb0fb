islet power-up calibration, follower at mid-supply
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
Vramp ramp 0 pwl(0 0 0.10u 0.00 0.12u 0.02 0.14u 0.04 0.16u 0.06 0.18u 0.08 0.20u 0.10 0.22u 0.12 0.24u 0.14 0.26u 0.16 0.28u 0.18 0.30u 0.20 0.32u 0.22 0.34u 0.24 0.36u 0.26 0.38u 0.28 0.40u 0.30 0.42u 0.32 0.44u 0.34 0.46u 0.36 0.48u 0.38 0.50u 0.40 0.52u 0.42 0.54u 0.44 0.56u 0.46 0.58u 0.48 0.60u 0.50 0.62u 0.52 0.64u 0.54 0.66u 0.56 0.68u 0.58 0.70u 0.60 0.72u 0.62 0.74u 0.64 0.76u 0.66 0.78u 0.68 0.80u 0.70 0.82u 0.72 0.84u 0.74 0.86u 0.76 0.88u 0.78 0.90u 0.80 0.92u 0.82 0.94u 0.84 0.96u 0.86 0.98u 0.88 1.00u 0.90 1.02u 0.92 1.04u 0.94 1.06u 0.96 1.08u 0.98 1.10u 1.00)
Bdd vdd 0 V = {vdd}*v(ramp)
Blogic vdd_logic 0 V = {vdd_logic}*v(ramp)
Bref vref_source 0 V = {vdd/2}*v(ramp)
Rref vref_source vref 1k

* Clock at 4 MHz with edges of about 3 ns
* A smooth source sets no breakpoints, which would cut the time step at every
* edge and double the run time.
Bclk clk_source 0 V = {vdd_logic}*0.5*(1 + tanh(12*sin(2*pi*4e6*(time - 100n))))
Rclk clk_source clk 200

* Reset, then enable, which starts the calibration
Vrst rst_source 0 pwl(0 0 1.5u 0 1.502u {vdd_logic})
Rrst rst_source rst_n 200
Ven en_source 0 pwl(0 0 2u 0 2.002u {vdd_logic})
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

.control
save out inp en logic_mid sat xdut.cal xdut.sign xdut.mag0 xdut.mag1 xdut.mag2 xdut.mag3 xdut.mag4 xdut.mag5 xdut.mag6
tran 50n 23u

* Calibration time, enable to the end of cal
meas tran enabled when v(en)=v(logic_mid) rise=1
meas tran finished when v(xdut.cal)=v(logic_mid) fall=1
let t_us = (finished - enabled)*1e6

* Offset after calibration
* The transient has no device noise, so the post step adds the decision noise
let offset = v(out) - v(inp)
meas tran offset_after avg offset from=21.5u to=23u
let after_uv = offset_after*1e6
let transient_uv = abs(after_uv)

* Code held after calibration
let magnitude = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran level$bit find v(xdut.mag$bit) at=22.9u
  let magnitude = magnitude + weight*(level$bit gt v(logic_mid)[0])
  let weight = weight*2
end
meas tran sign_level find v(xdut.sign) at=22.9u
meas tran sat_level find v(sat) at=22.9u
let sign = sign_level gt v(logic_mid)[0]
let saturated = sat_level gt v(logic_mid)[0]
let code = magnitude*(1 - 2*(sign eq 0))

echo "transient_uv = $&transient_uv"
echo "t_us = $&t_us"
echo "after_uv = $&after_uv"
echo "code = $&code"
echo "saturated = $&saturated"
.endc
.end
