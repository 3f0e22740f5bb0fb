islet_comp offset on a slow ramp, for the model
.option method=gear reltol=1e-4 rshunt=1e12

* Supplies and the running bias cell
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Vpd_n pd_n 0 {vdd}
Vpd pd 0 0
Xbias pd_n pd vbn vcasn vbp bias_ok vdd vdd_logic 0 islet_bias

* out ramps across vref by 15 mV each way, both through 1 kohm
Vcm cm 0 {vdd/2}
Vramp ramp cm PWL(0 -15m 2u -15m 14u 15m)
Rinp ramp inp 1k
Rinn cm inn 1k

* Calibration on, a 200 ns strobe every 200 ns, driven at the shifters' levels
Vcal cal_drive 0 PWL(0 0 0.5u 0 0.505u {vdd})
Bcal_n cal_n_drive 0 V = {vdd} - v(cal_drive)
Rcal cal_drive cal 500
Rcal_n cal_n_drive cal_n 500
Vstrobe strobe_drive 0 PULSE(0 {vdd} 2.1u 1n 1n 99n 200n)
Bstrobe_n strobe_n_drive 0 V = {vdd} - v(strobe_drive)
Rstrobe strobe_drive strobe 500
Rstrobe_n strobe_n_drive strobe_n 500

Xdut inp inn strobe strobe_n cal cal_n vbp cmp vdd vdd_logic 0 islet_comp
Xroutes_out inp vbp inn cmp bias_ok 0 islet_routes_out
Ccmp cmp 0 5f

.control
save inp inn cmp vdd_logic
tran 1n 14.2u 0 2n

* Print no figure from a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 14.199u
  echo "comp: the transient stopped at $&tend s"
  quit 1
end

* Take the input at the first decision that reads 1
meas tran logic_level find v(vdd_logic) at=1u
let half_logic = logic_level / 2
let trip = -1
meas tran trip when v(cmp)=$&half_logic rise=1 td=2u
let difference = v(inp) - v(inn)
let trip_input = 1
meas tran trip_input find difference at=$&trip
let trip_mv = 1e3 * trip_input
echo "trip_mv = $&trip_mv"
.endc
.end
