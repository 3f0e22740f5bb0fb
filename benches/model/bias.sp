islet_bias wake from power-down, for the model
.option method=gear reltol=1e-4 rshunt=1e12

* Supplies, power-down released at 1 us from the steady power-down state
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Venable enable 0 PWL(0 0 1u 0 1.005u 1)
Bpd_n pd_n_drive 0 V = V(vdd) * V(enable)
Bpd pd_drive 0 V = V(vdd) * (1 - V(enable))
Rpd_n pd_n_drive pd_n 10k
Rpd pd_drive pd 10k

X1 pd_n pd vbn vcasn vbp bias_ok vdd vdd_logic 0 islet_bias
Xroutes 0 0 0 0 vbn vcasn 0 0 0 0 islet_routes
Xroutes_out 0 vbp 0 0 bias_ok 0 islet_routes_out

* Tail of the input pair, measured
Vtail tail 0 1.1
XMT tail vbn 0 0 sg13_hv_nmos w=23u l=9u ng=1 m=1

* Trim units on vbn
Vtrim trim 0 2
XMU0 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU1 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU2 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU3 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU4 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU5 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU6 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU7 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU8 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU9 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU10 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU11 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU12 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU13 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU14 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU15 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU16 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU17 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU18 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU19 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU20 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMU21 trim vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
XMH trim vbn 0 0 sg13_hv_nmos w=1u l=36u ng=1 m=1

* Cascode gates, about 3 pF
XMC 0 vcasn 0 0 sg13_hv_nmos w=25u l=26u ng=1 m=1

* Gates of the second stage and the comparator on vbp, about 2 pF
Vload_p load_p 0 1.5
XMP load_p vbp vdd vdd sg13_hv_pmos w=10u l=4u ng=1 m=1
XMPL load_p vbp vdd vdd sg13_hv_pmos w=20u l=20u ng=1 m=1

* Logic input on the flag
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
XLOAD ok_b bias_ok vdd_logic 0 sg13g2_inv_2

.control
save v(vdd) v(vdd_logic) v(bias_ok) v(vbp) v(pd_n) i(vtail)
tran 1n 6u 0 5n

* Print no figure from a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 5.999u
  echo "bias: the transient stopped at $&tend s"
  quit 1
end

* Time every edge from the release of pd_n
let vdd_level = -1
meas tran vdd_level find v(vdd) at=0.5u
let logic_level = -1
meas tran logic_level find v(vdd_logic) at=0.5u
let half_vdd = vdd_level / 2
let half_logic = logic_level / 2
let released = -1
meas tran released when v(pd_n)=$&half_vdd rise=1

* Tail current, 10 and 90 % of its final value
let tail_final = -1
meas tran tail_final avg i(vtail) from=5u to=6u
let tail_share = i(vtail) / tail_final
let tail10 = -1
meas tran tail10 when tail_share=0.1 rise=1
let tail90 = -1
meas tran tail90 when tail_share=0.9 rise=last

* Drop of vbp from the supply, 50 and 90 % of its final value
let vbp_final = -1
meas tran vbp_final avg v(vbp) from=5u to=6u
let vbp_share = (vdd_level - v(vbp)) / (vdd_level - vbp_final)
let line50 = -1
meas tran line50 when vbp_share=0.5 rise=1
let line90 = -1
meas tran line90 when vbp_share=0.9 rise=last

let ok_rise = -1
meas tran ok_rise when v(bias_ok)=$&half_logic rise=last

let tail10_us = (tail10 - released) * 1e6
let tail90_us = (tail90 - released) * 1e6
let line50_us = (line50 - released) * 1e6
let line90_us = (line90 - released) * 1e6
let ok_us = (ok_rise - released) * 1e6
let tail_ua = -1e6 * tail_final
echo "tail10_us = $&tail10_us"
echo "tail90_us = $&tail90_us"
echo "line50_us = $&line50_us"
echo "line90_us = $&line90_us"
echo "ok_us = $&ok_us"
echo "bias_tail_ua = $&tail_ua"
.endc
.end
