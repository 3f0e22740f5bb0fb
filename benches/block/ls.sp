islet_ls level shifter bench

* Switching copy, both supplies up
Vdd_f vdd_f 0 {vdd}
Vlog_f vlog_f 0 {vdd_logic}
Vbuf_f vbuf_f 0 {vdd_logic}
Vsig sig 0 PWL(0 0 1u 0 1.0002u {vdd_logic} 20u {vdd_logic} 20.0002u 0)
Rsig sig sig_a 1k
Xbuf_f in_f sig_a vbuf_f 0 sg13g2_buf_2
Xls_f in_f out_f outb_f vdd_f vlog_f 0 islet_ls
Cout_f out_f 0 100f
Coutb_f outb_f 0 100f

* Fast vdd ramp, vdd_logic down
Vdd_r1 vdd_r1 0 PWL(0 0 1u {vdd})
Vbuf_r1 vbuf_r1 0 0
Xbuf_r1 in_r1 0 vbuf_r1 0 sg13g2_buf_2
Xls_r1 in_r1 out_r1 outb_r1 vdd_r1 0 0 islet_ls
Cout_r1 out_r1 0 100f
Coutb_r1 outb_r1 0 100f

* Slow vdd ramp, vdd_logic down
Vdd_r2 vdd_r2 0 PWL(0 0 1m {vdd})
Vbuf_r2 vbuf_r2 0 0
Xbuf_r2 in_r2 0 vbuf_r2 0 sg13g2_buf_2
Xls_r2 in_r2 out_r2 outb_r2 vdd_r2 0 0 islet_ls
Cout_r2 out_r2 0 100f
Coutb_r2 outb_r2 0 100f

.option method=gear reltol=1e-4

.control
save v(vdd_f) v(vlog_f) v(in_f) v(out_f) v(outb_f) i(vdd_f) i(vlog_f)
+ v(vdd_r1) v(out_r1) v(outb_r1) i(vdd_r1) v(vdd_r2) v(out_r2) v(outb_r2) i(vdd_r2)
tran 1n 3m 0 1u

* Print no figure from a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 2.99999m
  echo "ls: the transient stopped at $&tend s"
  quit 1
end

* Read back the supplies
meas tran vdd_level find v(vdd_f) at=0.5u
meas tran logic_level find v(vlog_f) at=0.5u
let half_vdd = vdd_level / 2
let half_logic = logic_level / 2
echo "ls: vdd $&vdd_level V, vdd_logic $&logic_level V"

* Measure both edges
meas tran t_out_rise trig v(in_f) val=$&half_logic rise=1 targ v(out_f) val=$&half_vdd rise=1
meas tran t_outb_fall trig v(in_f) val=$&half_logic rise=1 targ v(outb_f) val=$&half_vdd fall=1
meas tran t_out_fall trig v(in_f) val=$&half_logic fall=1 targ v(out_f) val=$&half_vdd fall=1
meas tran t_outb_rise trig v(in_f) val=$&half_logic fall=1 targ v(outb_f) val=$&half_vdd rise=1
let rise_ns = 1e9 * max(t_out_rise, t_outb_fall)
let fall_ns = 1e9 * max(t_out_fall, t_outb_rise)
let skew_ns = 1e9 * max(abs(t_out_rise - t_outb_fall), abs(t_out_fall - t_outb_rise))
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
let delay_ns = max(rise_ns, fall_ns)
echo "skew_ns = $&skew_ns"
echo "delay_ns = $&delay_ns"

* Check full swing in both states
meas tran out_high find v(out_f) at=19u
meas tran outb_low find v(outb_f) at=19u
meas tran out_low find v(out_f) at=100u
meas tran outb_high find v(outb_f) at=100u
let swing_loss_mv = 1e3 * max(max(vdd_level - out_high, outb_low), max(out_low, vdd_level - outb_high))
echo "swing_loss_mv = $&swing_loss_mv"

* Average the supply current in both states
meas tran i_hv_high avg i(vdd_f) from=10u to=19u
meas tran i_lv_high avg i(vlog_f) from=10u to=19u
meas tran i_hv_low avg i(vdd_f) from=50u to=500u
meas tran i_lv_low avg i(vlog_f) from=50u to=500u
let static_high_na = -1e9 * (i_hv_high + i_lv_high)
let static_low_na = -1e9 * (i_hv_low + i_lv_low)
let static_na = max(static_high_na, static_low_na)
echo "static_high_na = $&static_high_na"
echo "static_low_na = $&static_low_na"
echo "static_na = $&static_na"

* Check the state that a missing vdd_logic leaves
meas tran out_r1_max max v(out_r1) from=0 to=1m
meas tran outb_r1_min min v(outb_r1) from=10u to=1m
meas tran out_r1_end find v(out_r1) at=1m
meas tran out_r2_max max v(out_r2) from=0 to=3m
meas tran outb_r2_min min v(outb_r2) from=1.1m to=3m
meas tran out_r2_end find v(out_r2) at=3m
let default_out_v = max(out_r1_max, out_r2_max)
let default_outb_drop_v = vdd_level - min(outb_r1_min, outb_r2_min)
echo "default_out_v = $&default_out_v"
echo "default_outb_drop_v = $&default_outb_drop_v"
echo "default_out_end_v = $&out_r2_end"

* Average the supply current in the default state
meas tran i_default avg i(vdd_r2) from=2m to=3m
let static_default_na = -1e9 * i_default
echo "static_default_na = $&static_default_na"
.endc
.end
