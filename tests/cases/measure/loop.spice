* Stand-in for islet_analog with a two-pole loop gain
* The gain from the inputs to out is gain_dc/((1 + s/p1)(1 + s/p2)), with
* p1 = 2 pi f1 and p2 = 2 pi f2. The loop bench senses inn, the preset loop
* bench fb against vref, as set by preset.
.subckt islet_analog inp inn out fb vref pd_n_l cal_l pre_l strobe_l half_l sign_l
+ mag0_l mag1_l mag2_l mag3_l mag4_l mag5_l mag6_l cmp bias_ok vdd vdd_logic vss
Bsense sense vss V = preset > 0.5 ? v(vref) - v(fb) : v(inp) - v(inn)
Gfirst vss first sense vss 1m
Rfirst first vss {gain_dc*1k}
Cfirst first vss {1/(6.283185307179586*f1*gain_dc*1k)}
Esecond drive vss first vss 1
Rsecond drive second 1k
Csecond second vss {1/(6.283185307179586*f2*1k)}
Eout out vss second vss 1
.ends
