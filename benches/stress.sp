islet node excursions and device voltages over a power-up calibration
.include $ROOT/spice/islet_analog.spice
.include $ROOT/spice/islet_logic.spice
.include $ROOT/spice/islet.spice
* A shunt of 1e12 ohm on every node gives the nodes that float in power-down,
* or with the comparator off, a level, so the operating point converges
.option method=gear reltol=1e-3 rshunt=1e12

* Supplies, reference and input, ramped up from zero
.include $ROOT/benches/power_up.inc

* Clock at 4 MHz with edges of about 3 ns
* The clock swings with the supply ramp, as a driver on vdd_logic would. A
* clock of full swing from the start sits 1.16 V above the rails at 0.1 us.
Bclk clk_source 0 V = {vdd_logic}*v(ramp)*0.5*(1 + tanh(12*sin(2*pi*4e6*(time - 100n))))
Rclk clk_source clk 200

* Reset, then enable, which releases pd_n and starts the calibration
Vrst rst_source 0 pwl(0 0 1.5u 0 1.502u {vdd_logic})
Rrst rst_source rst_n 200
Ven en_source 0 pwl(0 0 2u 0 2.002u {vdd_logic})
Ren en_source en 200
Vtest test 0 0

* Follower at mid-supply through 1 kohm, 10 pF load
Rin in_source inp 1k
Rfeedback out inn 1
Cload out 0 10p
Csdo sdo 0 5f
Cready ready 0 5f
Csat sat 0 5f

Xdut inp inn out vref clk rst_n en test sdo ready sat vdd vdd_logic 0 islet

.control
* Save every node through the end of the calibration at about 19.1 us
save all
tran 50n 20u

* Print no figure from a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 19.999u
  echo "stress: the transient stopped at $&tend s"
  quit 1
end

* Hand the flattened devices and the waveform to the post step
* The waveform is about 100 MB, and the post step deletes it. ngspice warns
* once for each of the kit's model cards that it cuts at 4096 characters in
* the listing, which the post step does not read.
set filetype=binary
listing e > stress.lst
write stress.raw
.endc
.end
