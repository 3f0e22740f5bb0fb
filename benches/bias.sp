islet_bias start-up bench

* Case timing, set from .control through alterparam
.param ramp=1u
.param dip=0
.param tdip={ramp+21u}
.param logic_late=0
.param tlogic=0.1u
.param enable0=1
.param trelease=0.5u

* Supplies
Vdd vdd 0 PWL(0 0 1u 0 {1u+ramp} {vdd} {tdip} {vdd} {tdip+0.5u} {dip > 0.5 ? 1.5 : vdd} {tdip+5.5u} {dip > 0.5 ? 1.5 : vdd} {tdip+6u} {vdd})
Vcell vdd vdd_cell 0
Vlogic vdd_logic 0 PWL(0 {logic_late > 0.5 ? 0 : vdd_logic} {tlogic} {logic_late > 0.5 ? 0 : vdd_logic} {tlogic+1u} {vdd_logic})

* Power-down pair from a level shifter that follows vdd
Venable enable 0 PWL(0 {enable0} {trelease} {enable0} {trelease+5n} 1)
Bpd_n pd_n_drive 0 V = V(vdd) * V(enable)
Bpd pd_drive 0 V = V(vdd) * (1 - V(enable))
Rpd_n pd_n_drive pd_n 10k
Rpd pd_drive pd 10k

X1 pd_n pd vbn vcasn vbp bias_ok vdd_cell vdd_logic 0 islet_bias

* Tail of the input pair
Vtail tail 0 1.1
XMT tail vbn 0 0 sg13_hv_nmos w=23u l=9u ng=1 m=1

* Trim units, one on its own source for the unit current
Vunit unit 0 2
Vtrim trim 0 2
XMU0 unit vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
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

* PMOS loads on vbp, about 2 pF, one measured
Vload_p load_p 0 1.5
Vload_q load_q 0 1.5
XMP load_p vbp vdd vdd sg13_hv_pmos w=10u l=4u ng=1 m=1
XMPL load_q vbp vdd vdd sg13_hv_pmos w=20u l=20u ng=1 m=1

* Logic input on the flag
XLOAD ok_b bias_ok vdd_logic 0 sg13g2_inv_2

.option method=gear reltol=1e-4

.control
save v(vdd) v(vdd_logic) v(bias_ok) v(vbn) v(vcasn) v(vbp) i(vtail) i(vcell) i(vunit) i(vload_p)

foreach case 1 2 3 4 5

  * Set up the case
  alterparam ramp = 1u
  alterparam dip = 0
  alterparam logic_late = 0
  alterparam tlogic = 0.1u
  alterparam enable0 = 1
  alterparam trelease = 0.5u
  let tref = 2u
  let tstop = 12u
  let tmax = 10n
  if $case = 1
    echo "* case 1: vdd ramps in 1 us, vdd_logic up, pd_n follows vdd"
  end
  if $case = 2
    echo "* case 2: vdd ramps in 1 ms, vdd_logic up, pd_n follows vdd"
    alterparam ramp = 1m
    let tref = 1.001m
    let tstop = 1.011m
    let tmax = 50n
  end
  if $case = 3
    echo "* case 3: vdd up in 1 us, vdd_logic 20 us later, shifter held in power-down until then"
    alterparam logic_late = 1
    alterparam tlogic = 22u
    alterparam enable0 = 0
    alterparam trelease = 23.1u
    let tref = 23.1u
    let tstop = 33.1u
  end
  if $case = 4
    echo "* case 4: vdd dips to 1.5 V for 5 us and returns"
    alterparam dip = 1
    let tref = 28u
    let tstop = 38u
  end
  if $case = 5
    echo "* case 5: pd_n rises after 100 us of power-down, vdd up"
    alterparam enable0 = 0
    alterparam trelease = 102u
    let tref = 102u
    let tstop = 112u
    let tmax = 20n
  end
  reset
  tran 1n $&tstop 0 $&tmax

  * Print no figure from a transient that stopped early
  let tend = time[length(time) - 1]
  if tend lt tstop*0.99999
    echo "bias: case $case stopped at $&tend s"
    quit 1
  end

  * Take the final tail current
  let tfinal = tstop - 2u
  meas tran ifinal avg i(vtail) from=$&tfinal to=$&tstop

  * Find the last entry into the 5 % band
  let band = abs(i(vtail) / ifinal - 1) - 0.05
  let tsettle = 1
  meas tran tsettle when band=0 fall=last

  * Print no figure from a tail that is not settled over the final window
  let band_end = band[length(band) - 1]
  if tsettle gt tfinal or band_end ge 0
    echo "bias: the tail current of case $case has not settled by $&tfinal s"
    quit 1
  end
  let start_us = (tsettle - tref) * 1e6
  if start_us < 0
    let start_us = 0
  end
  echo "start_us = $&start_us"

  * Check the flag stayed low until the tail settled
  let tcheck = tref
  meas tran logic_level find v(vdd_logic) at=$&tfinal
  let early_v = 0
  if tsettle > tcheck
    let ok_early = 1
    meas tran ok_early max v(bias_ok) from=$&tcheck to=$&tsettle
    let early_v = ok_early
  end
  echo "ok_early_v = $&early_v"

  if $case = 1
    let novdd_v = 1
    meas tran novdd_v max v(bias_ok) from=0 to=1u
    echo "ok_novdd_v = $&novdd_v"
    meas tran unit_ua avg i(vunit) from=$&tfinal to=$&tstop
    meas tran vbp_ua avg i(vload_p) from=$&tfinal to=$&tstop
    meas tran run_ua avg i(vcell) from=$&tfinal to=$&tstop
    meas tran vdd_level find v(vdd) at=$&tfinal
    meas tran vcasn_level avg v(vcasn) from=$&tfinal to=$&tstop
    let tail_ua = -1e6 * ifinal
    let unit_ua = -1e6 * unit_ua
    let vbp_ua = 1e6 * vbp_ua
    let run_ua = 1e6 * run_ua
    let vcasn_mv = 1e3 * (vcasn_level - 0.6 * vdd_level)
    echo "tail_ua = $&tail_ua"
    echo "unit_ua = $&unit_ua"
    echo "vbp_ua = $&vbp_ua"
    echo "vcasn_mv = $&vcasn_mv"
    echo "run_ua = $&run_ua"
  end

  if $case = 4
    let dip_ok_v = 1
    meas tran dip_ok_v min v(bias_ok) from=22.5u to=27.5u
    echo "dip_ok_v = $&dip_ok_v"
  end

  if $case = 5
    let ok_high = logic_level / 2
    let tok = 1
    meas tran tok when v(bias_ok)=$&ok_high rise=last
    let ok_us = (tok - tsettle) * 1e6
    echo "ok_us = $&ok_us"
    let pd_na = 1
    meas tran pd_na avg i(vcell) from=80u to=100u
    let pd_na = 1e9 * pd_na
    echo "pd_na = $&pd_na"
    meas tran pd_vbn avg v(vbn) from=80u to=100u
    meas tran pd_vcasn avg v(vcasn) from=80u to=100u
    meas tran pd_vbp avg v(vbp) from=80u to=100u
    meas tran pd_vdd avg v(vdd) from=80u to=100u
    let pd_vbn_mv = 1e3 * pd_vbn
    let pd_vcasn_mv = 1e3 * pd_vcasn
    let pd_vbp_mv = 1e3 * (pd_vdd - pd_vbp)
    echo "pd_vbn_mv = $&pd_vbn_mv"
    echo "pd_vcasn_mv = $&pd_vcasn_mv"
    echo "pd_vbp_mv = $&pd_vbp_mv"
  end

  destroy all
end
.endc

.end
