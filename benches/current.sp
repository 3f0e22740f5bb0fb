islet supply currents, active and in power-down
.include $ROOT/spice/islet_analog.spice
.include $ROOT/spice/islet_logic.spice
.include $ROOT/spice/islet.spice
* A shunt of 1e15 ohm on every node lets the operating point converge with
* the comparator off, whose inner nodes otherwise float
.option method=gear reltol=1e-4 klu rshunt=1e15

* Supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Vref vref_source 0 {vdd/2}
Rref vref_source vref 1k

* Clock at 4 MHz with edges of about 3 ns, stopped low before the power-down
Bclk clk_source 0 V = {vdd_logic}*0.5*(1 + tanh(12*sin(2*pi*4e6*(time - 100n))))*(time < 24.7875u)
Rclk clk_source clk 200

* Reset, enable and calibrate, then power down at 25 us with the clock stopped
Vrst rst_source 0 pwl(0 0 0.5u 0 0.502u {vdd_logic})
Rrst rst_source rst_n 200
Ven en_source 0 pwl(0 0 1u 0 1.002u {vdd_logic} 25u {vdd_logic} 25.002u 0)
Ren en_source en 200
Vtest test 0 0
Vmid logic_mid 0 {vdd_logic/2}

* Follower at mid-supply through 1 kohm, 10 pF load
Vin in_source 0 {vdd/2}
Rin in_source inp 1k
Rfeedback out inn 1
Cload out 0 10p
Csdo sdo 0 5f
Cready ready 0 5f
Csat sat 0 5f

Xdut inp inn out vref clk rst_n en test sdo ready sat vdd vdd_logic 0 islet

.control
save i(Vdd) i(Vlogic) xdut.cal logic_mid

* Normal operation after calibration, then power-down
tran 50n 40u
meas tran finished when v(xdut.cal)=v(logic_mid) fall=1
meas tran active avg i(Vdd) from=22u to=24u
meas tran powered_down avg i(Vdd) from=35u to=40u
meas tran logic_leak avg i(Vlogic) from=35u to=40u
let active_ua = -active*1e6
let pd_na = -powered_down*1e9
let logic_na = -logic_leak*1e9
echo "active_ua = $&active_ua"
echo "pd_na = $&pd_na"
echo "logic_na = $&logic_na"

* Analog supply alone, logic supply at 0 V
alter Vlogic dc=0
alter Vmid dc=0
tran 50n 30u
meas tran unpowered_logic avg i(Vdd) from=25u to=30u
let pd_na = -unpowered_logic*1e9
echo "pd_na = $&pd_na"
.endc
.end
