* Stand-in analog core for the noise_parts tests

.subckt islet_routes dl dr vss
Cdl dl vss 18f
Cdr dr vss 18f
.ends

.subckt islet_analog inp inn out fb vref pd_n_l cal_l pre_l strobe_l half_l sign_l
+ mag0_l mag1_l mag2_l mag3_l mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic vss
Xlpd pd_n_l pd_n pd vdd vdd_logic vss islet_ls
Xbias pd_n pd vbn vcasn vbp bias_ok vdd vdd_logic vss islet_bias
Xpair inp inn vref cal cal_n pre pre_n fb vbn vcasn dl dr tapl tapr vdd vss islet_pair
Xtrim vbn vcasn tapl tapr dl dr vdd vss
+ islet_trim
Xroutes dl dr vss islet_routes
Xstage2 dl dr out cal cal_n pre pre_n pd vbp vref vdd vss islet_stage2
Xcomp out vref strobe strobe_n cal cal_n vbp cmp vdd vdd_logic vss islet_comp
.ends
