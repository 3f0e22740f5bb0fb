* Stand-in for islet_stage2, and the kit's rppd as its sheet resistance
* The gain from dr - dl to out is gain/((1 + s/p1)(1 + s/p2)) about
* mid-supply, with p1 = 2 pi f1 and p2 = 2 pi f2, and the inputs draw no
* current. out never rises above ceiling. With bad set, a node has no
* operating point.
.subckt islet_stage2 dl dr out cal cal_n pre pre_n pd vbp vref vdd vss
Gfirst vss first dr dl 1m
Rfirst first vss {gain*1k}
Cfirst first vss {1/(6.283185307179586*f1*gain*1k)}
Esecond drive vss first vss 1
Rsecond drive second 1k
Csecond second vss {1/(6.283185307179586*f2*1k)}
Bout out vss V = min(v(vdd)/2 + v(second), ceiling)
Bstuck stuck vss I = bad > 0.5 ? (v(stuck) > 0 ? 1m : -1m) : 0
Rstuck stuck vss 1k
.ends

.subckt rppd 1 2 bn w=1u l=1u m=1 b=0
R1 1 2 {260*l/w}
.ends
