islet_comp decision time at the smallest input

* Supplies
Vdd_c vdd_c 0 {vdd}
Vlog_c vlog_c 0 {vdd_logic}

* Bias reference, 5 uA into a 10u/4u diode
Vdd_ref vdd_ref 0 {vdd}
XMref vbp vbp vdd_ref vdd_ref sg13_hv_pmos w=10u l=4u ng=1
Iref vbp 0 5u

* Inputs about mid-supply through 1 kohm each, +5 mV and -5 mV in turn,
* each applied 0.5 us before its strobe
Vcm cm 0 {vdd/2}
Vdiff srcp cm PWL(0 0 2u 0 2.001u 5m 4.5u 5m 4.501u -5m 5.5u -5m 5.501u 5m 6.5u 5m 6.501u -5m)
Rinp srcp inp 1k
Rinn cm inn 1k

* cal and strobe as the 3.3 V shifters deliver them, 1 ns edges. strobe
* is high for one 250 ns clock cycle at 4, 5, 6 and 7 us.
Vcal cal 0 PWL(0 0 1u 0 1.001u {vdd})
Vcaln cal_n 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Vstb strobe 0 PULSE(0 {vdd} 4u 1n 1n 249n 1u 4)
Vstbn strobe_n 0 PULSE({vdd} 0 4u 1n 1n 249n 1u 4)

* Comparator, loaded by a logic input
Xdut inp inn strobe strobe_n cal cal_n vbp cmp vdd_c vlog_c 0 islet_comp
Xload cmp_y cmp vlog_c 0 sg13g2_inv_2

.option method=gear reltol=1e-4

.control
save v(strobe) v(cmp) v(vdd_c) v(vlog_c)
tran 0.1n 7.5u 0 1n

* Print no figure from a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 7.499u
  echo "decision: the transient stopped at $&tend s"
  quit 1
end

* Read back the supplies
meas tran vdd_level find v(vdd_c) at=1u
meas tran logic_level find v(vlog_c) at=1u
let half_vdd = vdd_level / 2
let half_logic = logic_level / 2

* Check each decision 240 ns after its strobe: 1, 0, 1, 0
meas tran c1 find v(cmp) at=4.24u
meas tran c2 find v(cmp) at=5.24u
meas tran c3 find v(cmp) at=6.24u
meas tran c4 find v(cmp) at=7.24u
let wrong = (c1 lt half_logic) + (c2 gt half_logic) + (c3 lt half_logic) + (c4 gt half_logic)
if wrong gt 0
  echo "decision: $&wrong of 4 decisions at 5 mV are wrong or late"
  quit 1
end

* Time each decision from strobe to cmp
meas tran d1 trig v(strobe) val=$&half_vdd rise=1 td=3.9u targ v(cmp) val=$&half_logic rise=1 td=3.9u
meas tran d2 trig v(strobe) val=$&half_vdd rise=1 td=4.9u targ v(cmp) val=$&half_logic fall=1 td=4.9u
meas tran d3 trig v(strobe) val=$&half_vdd rise=1 td=5.9u targ v(cmp) val=$&half_logic rise=1 td=5.9u
meas tran d4 trig v(strobe) val=$&half_vdd rise=1 td=6.9u targ v(cmp) val=$&half_logic fall=1 td=6.9u
let t_rise_ns = 1e9 * max(d1, d3)
let t_fall_ns = 1e9 * max(d2, d4)
let t_decide_ns = max(t_rise_ns, t_fall_ns)
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_decide_ns = $&t_decide_ns"
.endc
.end
