* Stand-in for the islet top level in the stress bench
* kick peaks at kick_peak 3.1 us into the run, with the supplies up, and pull
* dips to pull_low at 0.6 us, where the ramp has vdd_logic at 0.6 V. The two
* transistors are compact models named as the kit's, so that ngspice lists
* them as it lists the kit's. After stop_at the node stuck has no solution,
* which stops the transient.
.model sg13g2_hv_nmos_psp psp103va type=1
.model sg13g2_lv_pmos_psp psp103va type=-1

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp w=w l=l nf=ng mult=m
.ends

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w=w l=l nf=ng mult=m
.ends

.subckt islet inp inn out vref clk rst_n en test sdo ready sat vdd vdd_logic vss
Vkick kick vss pwl(0 0 3u 0 3.1u {kick_peak} 3.2u 0)
Vpull pull vss pwl(0 0 0.5u 0 0.6u {pull_low} 0.7u 0)
XM1 kick vdd vss vss sg13_hv_nmos w=1u l=1u
XM2 pull vss vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u
Bstuck stuck vss V = time > stop_at ? v(stuck) + 1 : 0
Rstuck stuck vss 1k
.ends
