v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_comp, typed out by scripts/schematic.tcl from xschem/src/islet_comp.tcl} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=strobe}
C {ipin.sym} -400 120 0 0 {name=p4 lab=strobe_n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=cal}
C {ipin.sym} -400 200 0 0 {name=p6 lab=cal_n}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbp}
C {opin.sym} -400 280 0 0 {name=p8 lab=cmp}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd_logic}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MBS w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 30 0 0 {name=p12 lab=gp}
C {lab_pin.sym} -20 0 0 0 {name=p13 lab=cal_n}
C {lab_pin.sym} 20 -30 0 0 {name=p14 lab=vbp}
C {lab_pin.sym} 20 0 0 0 {name=p15 lab=vdd}
T {passes vbp during cal} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MBU w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 30 0 0 {name=p16 lab=gp}
C {lab_pin.sym} 380 0 0 0 {name=p17 lab=cal}
C {lab_pin.sym} 420 -30 0 0 {name=p18 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=p19 lab=vdd}
T {turns the tail off outside cal, whatever vbp does} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MT w=8u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 30 0 0 {name=p20 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=p21 lab=gp}
C {lab_pin.sym} 820 -30 0 0 {name=p22 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=p23 lab=vdd}
T {4 uA, 0.8 of the 10u/4u bias reference} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M1 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 30 0 0 {name=p24 lab=pa}
C {lab_pin.sym} 1180 0 0 0 {name=p25 lab=inp}
C {lab_pin.sym} 1220 -30 0 0 {name=p26 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=p27 lab=tail}
T {10 um2 for offset, about 25 fF at the input} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M2 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1620 30 0 0 {name=p28 lab=pb}
C {lab_pin.sym} 1580 0 0 0 {name=p29 lab=inn}
C {lab_pin.sym} 1620 -30 0 0 {name=p30 lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=p31 lab=tail}
T {matched to M1} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M3 w=2u l=8u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 -30 0 0 {name=p32 lab=pa}
C {lab_pin.sym} 1980 0 0 0 {name=p33 lab=pa}
C {lab_pin.sym} 2020 30 0 0 {name=p34 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=p35 lab=vss}
T {long diode load, gain about 4 over M1} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M4 w=2u l=8u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 210 0 0 {name=p36 lab=pb}
C {lab_pin.sym} -20 240 0 0 {name=p37 lab=pb}
C {lab_pin.sym} 20 270 0 0 {name=p38 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=p39 lab=vss}
T {matched to M3} -60 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=M5 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 210 0 0 {name=p40 lab=pa}
C {lab_pin.sym} 380 240 0 0 {name=p41 lab=cal_n}
C {lab_pin.sym} 420 270 0 0 {name=p42 lab=vss}
C {lab_pin.sym} 420 240 0 0 {name=p43 lab=vss}
T {holds pa at vss outside cal} 340 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=M6 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 210 0 0 {name=p44 lab=pb}
C {lab_pin.sym} 780 240 0 0 {name=p45 lab=cal_n}
C {lab_pin.sym} 820 270 0 0 {name=p46 lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=p47 lab=vss}
T {holds pb at vss outside cal} 740 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=MST w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 210 0 0 {name=p48 lab=st}
C {lab_pin.sym} 1180 240 0 0 {name=p49 lab=strobe}
C {lab_pin.sym} 1220 270 0 0 {name=p50 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=p51 lab=vss}
T {latch tail} 1140 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=M7 w=2u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 210 0 0 {name=p52 lab=x1}
C {lab_pin.sym} 1580 240 0 0 {name=p53 lab=pa}
C {lab_pin.sym} 1620 270 0 0 {name=p54 lab=st}
C {lab_pin.sym} 1620 240 0 0 {name=p55 lab=vss}
T {mirrors twice the M3 current} 1540 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 240 0 0 {name=M8 w=2u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 210 0 0 {name=p56 lab=x2}
C {lab_pin.sym} 1980 240 0 0 {name=p57 lab=pb}
C {lab_pin.sym} 2020 270 0 0 {name=p58 lab=st}
C {lab_pin.sym} 2020 240 0 0 {name=p59 lab=vss}
T {matched to M7} 1940 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M9 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 450 0 0 {name=p60 lab=o1}
C {lab_pin.sym} -20 480 0 0 {name=p61 lab=o2}
C {lab_pin.sym} 20 510 0 0 {name=p62 lab=x1}
C {lab_pin.sym} 20 480 0 0 {name=p63 lab=vss}
T {cross-coupled} -60 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=M10 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 450 0 0 {name=p64 lab=o2}
C {lab_pin.sym} 380 480 0 0 {name=p65 lab=o1}
C {lab_pin.sym} 420 510 0 0 {name=p66 lab=x2}
C {lab_pin.sym} 420 480 0 0 {name=p67 lab=vss}
T {cross-coupled} 340 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 480 0 0 {name=M11 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 510 0 0 {name=p68 lab=o1}
C {lab_pin.sym} 780 480 0 0 {name=p69 lab=o2}
C {lab_pin.sym} 820 450 0 0 {name=p70 lab=vdd}
C {lab_pin.sym} 820 480 0 0 {name=p71 lab=vdd}
T {cross-coupled} 740 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 480 0 0 {name=M12 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 510 0 0 {name=p72 lab=o2}
C {lab_pin.sym} 1180 480 0 0 {name=p73 lab=o1}
C {lab_pin.sym} 1220 450 0 0 {name=p74 lab=vdd}
C {lab_pin.sym} 1220 480 0 0 {name=p75 lab=vdd}
T {cross-coupled} 1140 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 480 0 0 {name=M13 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 510 0 0 {name=p76 lab=o1}
C {lab_pin.sym} 1580 480 0 0 {name=p77 lab=strobe}
C {lab_pin.sym} 1620 450 0 0 {name=p78 lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=p79 lab=vdd}
T {reset} 1540 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 480 0 0 {name=M14 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 510 0 0 {name=p80 lab=o2}
C {lab_pin.sym} 1980 480 0 0 {name=p81 lab=strobe}
C {lab_pin.sym} 2020 450 0 0 {name=p82 lab=vdd}
C {lab_pin.sym} 2020 480 0 0 {name=p83 lab=vdd}
T {reset} 1940 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=M15 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 750 0 0 {name=p84 lab=x1}
C {lab_pin.sym} -20 720 0 0 {name=p85 lab=strobe}
C {lab_pin.sym} 20 690 0 0 {name=p86 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=p87 lab=vdd}
T {reset} -60 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 720 0 0 {name=M16 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 750 0 0 {name=p88 lab=x2}
C {lab_pin.sym} 380 720 0 0 {name=p89 lab=strobe}
C {lab_pin.sym} 420 690 0 0 {name=p90 lab=vdd}
C {lab_pin.sym} 420 720 0 0 {name=p91 lab=vdd}
T {reset} 340 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 720 0 0 {name=M17 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 750 0 0 {name=p92 lab=sn}
C {lab_pin.sym} 780 720 0 0 {name=p93 lab=o1}
C {lab_pin.sym} 820 690 0 0 {name=p94 lab=vdd}
C {lab_pin.sym} 820 720 0 0 {name=p95 lab=vdd}
T {equal load on o1 and o2} 740 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 720 0 0 {name=M18 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 690 0 0 {name=p96 lab=sn}
C {lab_pin.sym} 1180 720 0 0 {name=p97 lab=o1}
C {lab_pin.sym} 1220 750 0 0 {name=p98 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=p99 lab=vss}
T {equal load on o1 and o2} 1140 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 720 0 0 {name=M19 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 750 0 0 {name=p100 lab=sp}
C {lab_pin.sym} 1580 720 0 0 {name=p101 lab=o2}
C {lab_pin.sym} 1620 690 0 0 {name=p102 lab=vdd}
C {lab_pin.sym} 1620 720 0 0 {name=p103 lab=vdd}
T {equal load on o1 and o2} 1540 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 720 0 0 {name=M20 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 690 0 0 {name=p104 lab=sp}
C {lab_pin.sym} 1980 720 0 0 {name=p105 lab=o2}
C {lab_pin.sym} 2020 750 0 0 {name=p106 lab=vss}
C {lab_pin.sym} 2020 720 0 0 {name=p107 lab=vss}
T {equal load on o1 and o2} 1940 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=M21 w=1.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 990 0 0 {name=p108 lab=n1}
C {lab_pin.sym} -20 960 0 0 {name=p109 lab=cal_n}
C {lab_pin.sym} 20 930 0 0 {name=p110 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=p111 lab=vdd}
T {three in series} -60 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 960 0 0 {name=M22 w=1.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 990 0 0 {name=p112 lab=n2}
C {lab_pin.sym} 380 960 0 0 {name=p113 lab=qb}
C {lab_pin.sym} 420 930 0 0 {name=p114 lab=n1}
C {lab_pin.sym} 420 960 0 0 {name=p115 lab=vdd}
T {three in series} 340 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 960 0 0 {name=M23 w=1.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 990 0 0 {name=p116 lab=q}
C {lab_pin.sym} 780 960 0 0 {name=p117 lab=sn}
C {lab_pin.sym} 820 930 0 0 {name=p118 lab=n2}
C {lab_pin.sym} 820 960 0 0 {name=p119 lab=vdd}
T {three in series} 740 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 960 0 0 {name=M24 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 930 0 0 {name=p120 lab=q}
C {lab_pin.sym} 1180 960 0 0 {name=p121 lab=sn}
C {lab_pin.sym} 1220 990 0 0 {name=p122 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=p123 lab=vss}
T {minimum} 1140 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 960 0 0 {name=M25 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 930 0 0 {name=p124 lab=q}
C {lab_pin.sym} 1580 960 0 0 {name=p125 lab=qb}
C {lab_pin.sym} 1620 990 0 0 {name=p126 lab=vss}
C {lab_pin.sym} 1620 960 0 0 {name=p127 lab=vss}
T {minimum} 1540 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 960 0 0 {name=M26 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 930 0 0 {name=p128 lab=q}
C {lab_pin.sym} 1980 960 0 0 {name=p129 lab=cal_n}
C {lab_pin.sym} 2020 990 0 0 {name=p130 lab=vss}
C {lab_pin.sym} 2020 960 0 0 {name=p131 lab=vss}
T {minimum} 1940 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M27 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1230 0 0 {name=p132 lab=n3}
C {lab_pin.sym} -20 1200 0 0 {name=p133 lab=q}
C {lab_pin.sym} 20 1170 0 0 {name=p134 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=p135 lab=vdd}
T {two in series} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=M28 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1230 0 0 {name=p136 lab=qb}
C {lab_pin.sym} 380 1200 0 0 {name=p137 lab=sp}
C {lab_pin.sym} 420 1170 0 0 {name=p138 lab=n3}
C {lab_pin.sym} 420 1200 0 0 {name=p139 lab=vdd}
T {two in series} 340 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=M29 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 1170 0 0 {name=p140 lab=qb}
C {lab_pin.sym} 780 1200 0 0 {name=p141 lab=sp}
C {lab_pin.sym} 820 1230 0 0 {name=p142 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=p143 lab=vss}
T {minimum} 740 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=M30 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 1170 0 0 {name=p144 lab=qb}
C {lab_pin.sym} 1180 1200 0 0 {name=p145 lab=q}
C {lab_pin.sym} 1220 1230 0 0 {name=p146 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=p147 lab=vss}
T {minimum} 1140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=M31 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 1230 0 0 {name=p148 lab=ql}
C {lab_pin.sym} 1580 1200 0 0 {name=p149 lab=q}
C {lab_pin.sym} 1620 1170 0 0 {name=p150 lab=vdd_logic}
C {lab_pin.sym} 1620 1200 0 0 {name=p151 lab=vdd_logic}
T {off while q is at vdd} 1540 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=M32 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 1170 0 0 {name=p152 lab=ql}
C {lab_pin.sym} 1980 1200 0 0 {name=p153 lab=q}
C {lab_pin.sym} 2020 1230 0 0 {name=p154 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=p155 lab=vss}
T {minimum} 1940 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=M33 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1470 0 0 {name=p156 lab=cmp}
C {lab_pin.sym} -20 1440 0 0 {name=p157 lab=ql}
C {lab_pin.sym} 20 1410 0 0 {name=p158 lab=vdd_logic}
C {lab_pin.sym} 20 1440 0 0 {name=p159 lab=vdd_logic}
T {thick oxide, thin-oxide leakage is nA at ff_hot} -60 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1440 0 0 {name=M34 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1410 0 0 {name=p160 lab=cmp}
C {lab_pin.sym} 380 1440 0 0 {name=p161 lab=ql}
C {lab_pin.sym} 420 1470 0 0 {name=p162 lab=vss}
C {lab_pin.sym} 420 1440 0 0 {name=p163 lab=vss}
T {thick oxide, thin-oxide leakage is nA at ff_hot} 340 1485 0 0 0.2 0.2 {}
