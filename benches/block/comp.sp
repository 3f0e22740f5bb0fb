islet_comp calibration comparator bench

.param cm_shift=0

* Supplies
Vdd_c vdd_c 0 {vdd}
Vlog_c vlog_c 0 {vdd_logic}
Vdd_aux vdd_aux 0 {vdd}
Vlog_aux vlog_aux 0 {vdd_logic}

* Bias reference, 5 uA into a 10u/4u diode
Vdd_ref vdd_ref 0 {vdd}
XMref vbp vbp vdd_ref vdd_ref sg13_hv_pmos w=10u l=4u ng=1 m=1
Iref vbp 0 5u

* Inputs, mid-supply reference and amplifier output, each through 1 kohm
Vcm cm 0 {vdd/2 + cm_shift}
Vdiff srcp_a cm PWL(0 0 7.5u 0 7.51u 5m 8.5u 5m 8.51u -5m 9.5u -5m 9.51u 100m 10.5u 100m 10.51u -100m
+ 11.5u -100m 11.51u 5m 12.5u 5m 12.51u -5m 13.5u -5m 13.51u 0)
Vramp srcp srcp_a PWL(0 0 13.9u 0 14u -15m 38u 15m 38.1u 0)
Rinp srcp inp_r 1k
Vkp inp_r inp 0
Rinn cm inn_r 1k
Vkn inn_r inn 0

* Control from logic cells through level shifters
Vcal_s cal_s 0 PWL(0 0 5u 0 5.0002u {vdd_logic} 40u {vdd_logic} 40.0002u 0)
Vstb_single stb_single 0 PWL(0 0
+ 3u 0 3.0002u {vdd_logic} 3.25u {vdd_logic} 3.2502u 0
+ 8u 0 8.0002u {vdd_logic} 8.25u {vdd_logic} 8.2502u 0
+ 9u 0 9.0002u {vdd_logic} 9.25u {vdd_logic} 9.2502u 0
+ 10u 0 10.0002u {vdd_logic} 10.25u {vdd_logic} 10.2502u 0
+ 11u 0 11.0002u {vdd_logic} 11.25u {vdd_logic} 11.2502u 0
+ 12u 0 12.0002u {vdd_logic} 12.25u {vdd_logic} 12.2502u 0
+ 13u 0 13.0002u {vdd_logic} 13.25u {vdd_logic} 13.2502u 0
+ 43u 0 43.0002u {vdd_logic} 43.25u {vdd_logic} 43.2502u 0)
Vstb_train stb_train 0 PULSE(0 {vdd_logic} 14.2u 0.2n 0.2n 200n 400n 60)
Bstb stb_s 0 V = max(v(stb_single), v(stb_train))
Xbuf_cal cal_l cal_s vlog_aux 0 sg13g2_buf_2
Xbuf_stb stb_l stb_s vlog_aux 0 sg13g2_buf_2
Xls_cal cal_l cal cal_n vdd_aux vlog_aux 0 islet_ls
Xls_stb stb_l strobe strobe_n vdd_aux vlog_aux 0 islet_ls

* Comparator, loaded by a logic input
Xdut inp inn strobe strobe_n cal cal_n vbp cmp vdd_c vlog_c 0 islet_comp
Xload cmp_y cmp vlog_aux 0 sg13g2_inv_2

* Second comparator, cal held low and vbp at vss, strobed with the first
Vdd_z vdd_z 0 {vdd}
Vlog_z vlog_z 0 {vdd_logic}
Xbuf_z cal_zl 0 vlog_aux 0 sg13g2_buf_2
Xls_z cal_zl cal_z cal_zn vdd_aux vlog_aux 0 islet_ls
Rinp_z srcp inp_z 1k
Rinn_z cm inn_z 1k
Xdut_z inp_z inn_z strobe strobe_n cal_z cal_zn 0 cmp_z vdd_z vlog_z 0 islet_comp
Xload_z cmp_zy cmp_z vlog_aux 0 sg13g2_inv_2

* Shunt every node with 1e15 ohm so that the operating point converges at
* cm_shift=-0.3, ss_cold. The shunts add a few fA, far below the off current.
.option method=gear reltol=1e-4 rshunt=1e15

.control
save v(vdd_c) v(vlog_c) v(strobe) v(cal) v(cmp) v(inp) v(inn) v(srcp) v(cm) i(vdd_c) i(vlog_c) i(vkp) i(vkn) v(cmp_z) i(vdd_z) i(vlog_z)
tran 0.1n 46u 0 1n

* Print no figure from a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 45.999u
  echo "comp: the transient stopped at $&tend s"
  quit 1
end

* Read back the supplies
meas tran vdd_level find v(vdd_c) at=1u
meas tran logic_level find v(vlog_c) at=1u
let half_vdd = vdd_level / 2
let half_logic = logic_level / 2
echo "comp: vdd $&vdd_level V, vdd_logic $&logic_level V"

* Sample cmp 250 ns after each strobe
meas tran c1 find v(cmp) at=8.25u
meas tran c2 find v(cmp) at=9.25u
meas tran c3 find v(cmp) at=10.25u
meas tran c4 find v(cmp) at=11.25u
meas tran c5 find v(cmp) at=12.25u
meas tran c6 find v(cmp) at=13.25u
let cmp_pos = (c1 gt half_logic) * (c5 gt half_logic)
let cmp_neg = (c2 gt half_logic) + (c6 gt half_logic)
let cmp_pos100 = c3 gt half_logic
let cmp_neg100 = c4 gt half_logic
echo "cmp_pos = $&cmp_pos"
echo "cmp_neg = $&cmp_neg"
echo "cmp_pos100 = $&cmp_pos100"
echo "cmp_neg100 = $&cmp_neg100"

* Time each decision from strobe to cmp
meas tran d1 trig v(strobe) val=$&half_vdd rise=1 td=7.9u targ v(cmp) val=$&half_logic rise=1 td=7.9u
meas tran d2 trig v(strobe) val=$&half_vdd rise=1 td=8.9u targ v(cmp) val=$&half_logic fall=1 td=8.9u
meas tran d3 trig v(strobe) val=$&half_vdd rise=1 td=9.9u targ v(cmp) val=$&half_logic rise=1 td=9.9u
meas tran d4 trig v(strobe) val=$&half_vdd rise=1 td=10.9u targ v(cmp) val=$&half_logic fall=1 td=10.9u
meas tran d5 trig v(strobe) val=$&half_vdd rise=1 td=11.9u targ v(cmp) val=$&half_logic rise=1 td=11.9u
meas tran d6 trig v(strobe) val=$&half_vdd rise=1 td=12.9u targ v(cmp) val=$&half_logic fall=1 td=12.9u
let t_decide_ns = 1e9 * max(max(d1, d2), max(d5, d6))
let t_decide100_ns = 1e9 * max(d3, d4)
echo "t_decide_ns = $&t_decide_ns"
echo "t_decide100_ns = $&t_decide100_ns"

* Check that cmp stays at 0 while cal is low
meas tran off_max1 max v(cmp) from=0.1u to=7.9u
meas tran off_max2 max v(cmp) from=40.3u to=46u
meas tran off_max3 max v(cmp_z) from=0.1u to=46u
let cmp_off_v = max(max(off_max1, off_max2), off_max3)
echo "cmp_off_v = $&cmp_off_v"

* Find the input at which a rising ramp first reads 1
meas tran t_trip when v(cmp)=$&half_logic rise=1 td=14u
let vin = v(srcp) - v(cm)
meas tran vin_trip find vin at=$&t_trip
let offset_mv = 1e3 * vin_trip
echo "offset_mv = $&offset_mv"

* Measure the kickback on both inputs
meas tran kick_p_max max v(inp) from=7.9u to=13.5u
meas tran kick_p_min min v(inp) from=7.9u to=13.5u
meas tran qkick integ i(vkp) from=8u to=8.03u
meas tran kick_n_max max v(inn) from=7.9u to=13.5u
meas tran kick_n_min min v(inn) from=7.9u to=13.5u
meas tran cm_level find v(cm) at=8u
let kick_inn_mv = 1e3 * max(kick_n_max - cm_level, cm_level - kick_n_min)
let kick_fc = 1e15 * abs(qkick)
echo "kick_inn_mv = $&kick_inn_mv"
echo "kick_fc = $&kick_fc"

* Average the supply current in and out of cal
meas tran i_on_hv avg i(vdd_c) from=6u to=39u
meas tran i_on_lv avg i(vlog_c) from=6u to=39u
meas tran i_off1_hv avg i(vdd_c) from=1u to=2.9u
meas tran i_off1_lv avg i(vlog_c) from=1u to=2.9u
meas tran i_off2_hv avg i(vdd_c) from=44u to=46u
meas tran i_off2_lv avg i(vlog_c) from=44u to=46u
let i_on_ua = -1e6 * (i_on_hv + i_on_lv)
* The supply currents are negative, so the larger of the two is the min
let i_off_na = -1e9 * min(i_off1_hv + i_off1_lv, i_off2_hv + i_off2_lv)
echo "i_on_ua = $&i_on_ua"
echo "i_off_na = $&i_off_na"
meas tran i_z_hv avg i(vdd_z) from=1u to=46u
meas tran i_z_lv avg i(vlog_z) from=1u to=46u
let i_off_vbp0_na = -1e9 * (i_z_hv + i_z_lv)
echo "i_off_vbp0_na = $&i_off_vbp0_na"
.endc
.end
