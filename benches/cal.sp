islet power-up calibration, follower at mid-supply
.include $ROOT/spice/islet_analog.spice
.include $ROOT/spice/islet_logic.spice
.include $ROOT/spice/islet.spice
* A shunt of 1e12 ohm on every node gives the nodes that float in power-down,
* or with the comparator off, a level, so the operating point converges
.option method=gear reltol=1e-3 rshunt=1e12

* Supplies, reference and input, ramped up from zero
.include $ROOT/benches/power_up.inc

* Clock at 4 MHz with edges of about 3 ns
* A smooth source sets no breakpoints, which would cut the time step at every
* edge and double the run time.
* It swings with the supply ramp, as a driver on vdd_logic would.
Bclk clk_source 0 V = {vdd_logic}*v(ramp)*0.5*(1 + tanh(12*sin(2*pi*4e6*(time - 100n))))
Rclk clk_source clk 200

* Reset, then enable, which starts the calibration
Vrst rst_source 0 pwl(0 0 1.5u 0 1.502u {vdd_logic})
Rrst rst_source rst_n 200
Ven en_source 0 pwl(0 0 2u 0 2.002u {vdd_logic})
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

.control
save out inp en logic_mid sat xdut.cal xdut.sign xdut.mag0 xdut.mag1 xdut.mag2 xdut.mag3 xdut.mag4 xdut.mag5 xdut.mag6
tran 50n 23u

* Print no figure from a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 22.999u
  echo "cal: the transient stopped at $&tend s"
  quit 1
end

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

* Keep the transient for the datasheet
let high = v(logic_mid)
let trim_code = (v(xdut.mag0) gt high) + 2*(v(xdut.mag1) gt high) + 4*(v(xdut.mag2) gt high)
let trim_code = trim_code + 8*(v(xdut.mag3) gt high) + 16*(v(xdut.mag4) gt high)
let trim_code = trim_code + 32*(v(xdut.mag5) gt high) + 64*(v(xdut.mag6) gt high)
let trim_code = trim_code*(2*(v(xdut.sign) gt high) - 1)
wrdata calibration.dat v(out) v(xdut.cal) trim_code

echo "transient_uv = $&transient_uv"
echo "t_us = $&t_us"
echo "after_uv = $&after_uv"
echo "code = $&code"
echo "saturated = $&saturated"
.endc
.end
