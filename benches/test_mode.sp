islet test mode, calibration started by the test pin and the code shifted out
.include $ROOT/spice/islet_analog.spice
.include $ROOT/spice/islet_logic.spice
.include $ROOT/spice/islet.spice
* A shunt of 1e12 ohm on every node gives the nodes that float in power-down,
* or with the comparator off, a level, so the operating point converges
.option method=gear reltol=1e-3 rshunt=1e12

* Supplies, reference and input, ramped up from zero
.include $ROOT/benches/power_up.inc

* Clock at 4 MHz, rising at 100 ns plus whole periods
Bclk clk_source 0 V = {vdd_logic}*v(ramp)*0.5*(1 + tanh(12*sin(2*pi*4e6*(time - 100n))))
Rclk clk_source clk 200

* Reset and enable, which run the power-up calibration
Vrst rst_source 0 pwl(0 0 1.5u 0 1.502u {vdd_logic})
Rrst rst_source rst_n 200
Ven en_source 0 pwl(0 0 2u 0 2.002u {vdd_logic})
Ren en_source en 200

* Raise test once the first calibration is over and the amplifier is ready
Vtest test_source 0 pwl(0 0 21.05u 0 21.052u {vdd_logic})
Rtest test_source test 200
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
save out en test sdo ready clk logic_mid xdut.cal xdut.sign xdut.mag0 xdut.mag1 xdut.mag2 xdut.mag3
+ xdut.mag4 xdut.mag5 xdut.mag6
tran 50n 42u

* Print no figure from a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 41.999u
  echo "test_mode: the transient stopped at $&tend s"
  quit 1
end

* The first calibration ends, then test starts a second one
let first_end = 0
let second_start = 0
let second_end = 0
let test_rise = 0
meas tran first_end when v(xdut.cal)=v(logic_mid) fall=1
meas tran test_rise when v(test)=v(logic_mid) rise=1
meas tran second_start when v(xdut.cal)=v(logic_mid) rise=2
meas tran second_end when v(xdut.cal)=v(logic_mid) fall=2
if first_end le 0 or test_rise le first_end or second_start le test_rise or second_end le second_start
  echo "test_mode: test did not start a second calibration"
  quit 1
end
let restart_us = (second_start - test_rise)*1e6

* Quit when the ninth slot of sdo or the code read falls past the run
* A find beyond the end fails and keeps the slot before it.
if second_end + 2.25u gt 41.9u
  echo "test_mode: the calibration that test started ended too late to read sdo"
  quit 1
end

* Code held by the trim after the second calibration
let magnitude = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran level$bit find v(xdut.mag$bit) at=41.9u
  let magnitude = magnitude + weight*(level$bit gt v(logic_mid)[0])
  let weight = weight*2
end
meas tran sign_level find v(xdut.sign) at=41.9u
let sign = sign_level gt v(logic_mid)[0]

* Read sdo in the middle of each of the eight cycles after cal falls
* The logic loads the shift register on the edge that ends the calibration,
* and sdo is low again after the eighth bit.
let sdo_sign = 0
let sdo_magnitude = 0
let sdo_after = 0
let slot = 0
while slot lt 9
  let sample_time = second_end + 125n + slot*250n
  meas tran sdo_level find v(sdo) at=$&sample_time
  let bit = sdo_level gt v(logic_mid)[0]
  if slot eq 0
    let sdo_sign = bit
  end
  if slot gt 0 and slot lt 8
    let sdo_magnitude = 2*sdo_magnitude + bit
  end
  if slot eq 8
    let sdo_after = bit
  end
  let slot = slot + 1
end
* Count the bits in which sdo and the trim differ
let mismatch_bits = (sdo_sign ne sign) + sdo_after
let difference = 0
let weight = 64
while weight ge 1
  let trim_bit = floor(magnitude/weight) - 2*floor(magnitude/(2*weight))
  let sdo_bit = floor(sdo_magnitude/weight) - 2*floor(sdo_magnitude/(2*weight))
  let mismatch_bits = mismatch_bits + (trim_bit ne sdo_bit)
  let weight = weight/2
end
let code = magnitude*(1 - 2*(sign eq 0))
let sdo_code = sdo_magnitude*(1 - 2*(sdo_sign eq 0))

echo "restart_us = $&restart_us"
echo "code = $&code"
echo "sdo_code = $&sdo_code"
echo "mismatch_bits = $&mismatch_bits"
.endc
.end
