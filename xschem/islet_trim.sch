v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_trim, typed out by scripts/schematic.tcl from xschem/src/islet_trim.tcl} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sign}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sign_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=b0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=b0_n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b1_n}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=b2_n}
C {ipin.sym} -400 320 0 0 {name=p9 lab=b3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=b3_n}
C {ipin.sym} -400 400 0 0 {name=p11 lab=b4}
C {ipin.sym} -400 440 0 0 {name=p12 lab=b4_n}
C {ipin.sym} -400 480 0 0 {name=p13 lab=b5}
C {ipin.sym} -400 520 0 0 {name=p14 lab=b5_n}
C {ipin.sym} -400 560 0 0 {name=p15 lab=b6}
C {ipin.sym} -400 600 0 0 {name=p16 lab=b6_n}
C {ipin.sym} -400 640 0 0 {name=p17 lab=half}
C {ipin.sym} -400 680 0 0 {name=p18 lab=half_n}
C {ipin.sym} -400 720 0 0 {name=p19 lab=vbn}
C {ipin.sym} -400 760 0 0 {name=p20 lab=vcasn}
C {iopin.sym} -400 800 0 0 {name=p21 lab=tapl}
C {iopin.sym} -400 840 0 0 {name=p22 lab=tapr}
C {iopin.sym} -400 880 0 0 {name=p23 lab=dl}
C {iopin.sym} -400 920 0 0 {name=p24 lab=dr}
C {iopin.sym} -400 960 0 0 {name=p25 lab=vdd}
C {iopin.sym} -400 1000 0 0 {name=p26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MU0_1 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=p27 lab=c0}
C {lab_pin.sym} -20 0 0 0 {name=p28 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=p29 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p30 lab=vss}
T {72 um2 at gm/Id near 5 for 0.3 % sigma, 0.43 uA} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MC0 w=2u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=p31 lab=s0}
C {lab_pin.sym} 380 0 0 0 {name=p32 lab=vcasn}
C {lab_pin.sym} 420 30 0 0 {name=p33 lab=c0}
C {lab_pin.sym} 420 0 0 0 {name=p34 lab=vss}
T {cascode, holds the unit Vds fixed whichever way it is steered} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MON0 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 30 0 0 {name=p35 lab=tapbus}
C {lab_pin.sym} 780 0 0 0 {name=p36 lab=b0_n}
C {lab_pin.sym} 820 -30 0 0 {name=p37 lab=s0}
C {lab_pin.sym} 820 0 0 0 {name=p38 lab=vdd}
T {on with 3 V of gate drive, 3 kohm at most} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MOFF0 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 30 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=p40 lab=b0}
C {lab_pin.sym} 1220 -30 0 0 {name=p41 lab=s0}
C {lab_pin.sym} 1220 0 0 0 {name=p42 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MU1_1 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=p43 lab=c1}
C {lab_pin.sym} 1580 0 0 0 {name=p44 lab=vbn}
C {lab_pin.sym} 1620 30 0 0 {name=p45 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=p46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MU1_2 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 -30 0 0 {name=p47 lab=c1}
C {lab_pin.sym} 1980 0 0 0 {name=p48 lab=vbn}
C {lab_pin.sym} 2020 30 0 0 {name=p49 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=p50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MC1 w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 210 0 0 {name=p51 lab=s1}
C {lab_pin.sym} -20 240 0 0 {name=p52 lab=vcasn}
C {lab_pin.sym} 20 270 0 0 {name=p53 lab=c1}
C {lab_pin.sym} 20 240 0 0 {name=p54 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 240 0 0 {name=MON1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 270 0 0 {name=p55 lab=tapbus}
C {lab_pin.sym} 380 240 0 0 {name=p56 lab=b1_n}
C {lab_pin.sym} 420 210 0 0 {name=p57 lab=s1}
C {lab_pin.sym} 420 240 0 0 {name=p58 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=MOFF1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 270 0 0 {name=p59 lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=p60 lab=b1}
C {lab_pin.sym} 820 210 0 0 {name=p61 lab=s1}
C {lab_pin.sym} 820 240 0 0 {name=p62 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=MU2_1 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 210 0 0 {name=p63 lab=c2}
C {lab_pin.sym} 1180 240 0 0 {name=p64 lab=vbn}
C {lab_pin.sym} 1220 270 0 0 {name=p65 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=p66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=MU2_2 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 210 0 0 {name=p67 lab=c2}
C {lab_pin.sym} 1580 240 0 0 {name=p68 lab=vbn}
C {lab_pin.sym} 1620 270 0 0 {name=p69 lab=vss}
C {lab_pin.sym} 1620 240 0 0 {name=p70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 240 0 0 {name=MU2_3 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 210 0 0 {name=p71 lab=c2}
C {lab_pin.sym} 1980 240 0 0 {name=p72 lab=vbn}
C {lab_pin.sym} 2020 270 0 0 {name=p73 lab=vss}
C {lab_pin.sym} 2020 240 0 0 {name=p74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MU2_4 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 450 0 0 {name=p75 lab=c2}
C {lab_pin.sym} -20 480 0 0 {name=p76 lab=vbn}
C {lab_pin.sym} 20 510 0 0 {name=p77 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=p78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=MC2 w=8u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 450 0 0 {name=p79 lab=s2}
C {lab_pin.sym} 380 480 0 0 {name=p80 lab=vcasn}
C {lab_pin.sym} 420 510 0 0 {name=p81 lab=c2}
C {lab_pin.sym} 420 480 0 0 {name=p82 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 480 0 0 {name=MON2 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 510 0 0 {name=p83 lab=tapbus}
C {lab_pin.sym} 780 480 0 0 {name=p84 lab=b2_n}
C {lab_pin.sym} 820 450 0 0 {name=p85 lab=s2}
C {lab_pin.sym} 820 480 0 0 {name=p86 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 480 0 0 {name=MOFF2 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 510 0 0 {name=p87 lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=p88 lab=b2}
C {lab_pin.sym} 1220 450 0 0 {name=p89 lab=s2}
C {lab_pin.sym} 1220 480 0 0 {name=p90 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MU3_1 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 450 0 0 {name=p91 lab=c3}
C {lab_pin.sym} 1580 480 0 0 {name=p92 lab=vbn}
C {lab_pin.sym} 1620 510 0 0 {name=p93 lab=vss}
C {lab_pin.sym} 1620 480 0 0 {name=p94 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 480 0 0 {name=MU3_2 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 450 0 0 {name=p95 lab=c3}
C {lab_pin.sym} 1980 480 0 0 {name=p96 lab=vbn}
C {lab_pin.sym} 2020 510 0 0 {name=p97 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=p98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MU3_3 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 690 0 0 {name=p99 lab=c3}
C {lab_pin.sym} -20 720 0 0 {name=p100 lab=vbn}
C {lab_pin.sym} 20 750 0 0 {name=p101 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=p102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=MU3_4 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 690 0 0 {name=p103 lab=c3}
C {lab_pin.sym} 380 720 0 0 {name=p104 lab=vbn}
C {lab_pin.sym} 420 750 0 0 {name=p105 lab=vss}
C {lab_pin.sym} 420 720 0 0 {name=p106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 720 0 0 {name=MU3_5 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 690 0 0 {name=p107 lab=c3}
C {lab_pin.sym} 780 720 0 0 {name=p108 lab=vbn}
C {lab_pin.sym} 820 750 0 0 {name=p109 lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=p110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 720 0 0 {name=MU3_6 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 690 0 0 {name=p111 lab=c3}
C {lab_pin.sym} 1180 720 0 0 {name=p112 lab=vbn}
C {lab_pin.sym} 1220 750 0 0 {name=p113 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=p114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 720 0 0 {name=MU3_7 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 690 0 0 {name=p115 lab=c3}
C {lab_pin.sym} 1580 720 0 0 {name=p116 lab=vbn}
C {lab_pin.sym} 1620 750 0 0 {name=p117 lab=vss}
C {lab_pin.sym} 1620 720 0 0 {name=p118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 720 0 0 {name=MU3_8 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 690 0 0 {name=p119 lab=c3}
C {lab_pin.sym} 1980 720 0 0 {name=p120 lab=vbn}
C {lab_pin.sym} 2020 750 0 0 {name=p121 lab=vss}
C {lab_pin.sym} 2020 720 0 0 {name=p122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MC3 w=16u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 930 0 0 {name=p123 lab=s3}
C {lab_pin.sym} -20 960 0 0 {name=p124 lab=vcasn}
C {lab_pin.sym} 20 990 0 0 {name=p125 lab=c3}
C {lab_pin.sym} 20 960 0 0 {name=p126 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 960 0 0 {name=MON3 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 990 0 0 {name=p127 lab=tapbus}
C {lab_pin.sym} 380 960 0 0 {name=p128 lab=b3_n}
C {lab_pin.sym} 420 930 0 0 {name=p129 lab=s3}
C {lab_pin.sym} 420 960 0 0 {name=p130 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 960 0 0 {name=MOFF3 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 990 0 0 {name=p131 lab=vdd}
C {lab_pin.sym} 780 960 0 0 {name=p132 lab=b3}
C {lab_pin.sym} 820 930 0 0 {name=p133 lab=s3}
C {lab_pin.sym} 820 960 0 0 {name=p134 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 960 0 0 {name=MU4_1 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 930 0 0 {name=p135 lab=c4}
C {lab_pin.sym} 1180 960 0 0 {name=p136 lab=vbn}
C {lab_pin.sym} 1220 990 0 0 {name=p137 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=p138 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 960 0 0 {name=MC4 w=2u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 930 0 0 {name=p139 lab=s4}
C {lab_pin.sym} 1580 960 0 0 {name=p140 lab=vcasn}
C {lab_pin.sym} 1620 990 0 0 {name=p141 lab=c4}
C {lab_pin.sym} 1620 960 0 0 {name=p142 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 960 0 0 {name=MON4 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 990 0 0 {name=p143 lab=drainbus}
C {lab_pin.sym} 1980 960 0 0 {name=p144 lab=b4_n}
C {lab_pin.sym} 2020 930 0 0 {name=p145 lab=s4}
C {lab_pin.sym} 2020 960 0 0 {name=p146 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MOFF4 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1230 0 0 {name=p147 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=p148 lab=b4}
C {lab_pin.sym} 20 1170 0 0 {name=p149 lab=s4}
C {lab_pin.sym} 20 1200 0 0 {name=p150 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MU5_1 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1170 0 0 {name=p151 lab=c5}
C {lab_pin.sym} 380 1200 0 0 {name=p152 lab=vbn}
C {lab_pin.sym} 420 1230 0 0 {name=p153 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=p154 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MU5_2 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 1170 0 0 {name=p155 lab=c5}
C {lab_pin.sym} 780 1200 0 0 {name=p156 lab=vbn}
C {lab_pin.sym} 820 1230 0 0 {name=p157 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=p158 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MC5 w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 1170 0 0 {name=p159 lab=s5}
C {lab_pin.sym} 1180 1200 0 0 {name=p160 lab=vcasn}
C {lab_pin.sym} 1220 1230 0 0 {name=p161 lab=c5}
C {lab_pin.sym} 1220 1200 0 0 {name=p162 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MON5 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 1230 0 0 {name=p163 lab=drainbus}
C {lab_pin.sym} 1580 1200 0 0 {name=p164 lab=b5_n}
C {lab_pin.sym} 1620 1170 0 0 {name=p165 lab=s5}
C {lab_pin.sym} 1620 1200 0 0 {name=p166 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MOFF5 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 1230 0 0 {name=p167 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=p168 lab=b5}
C {lab_pin.sym} 2020 1170 0 0 {name=p169 lab=s5}
C {lab_pin.sym} 2020 1200 0 0 {name=p170 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MU6_1 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1410 0 0 {name=p171 lab=c6}
C {lab_pin.sym} -20 1440 0 0 {name=p172 lab=vbn}
C {lab_pin.sym} 20 1470 0 0 {name=p173 lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=p174 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1440 0 0 {name=MU6_2 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1410 0 0 {name=p175 lab=c6}
C {lab_pin.sym} 380 1440 0 0 {name=p176 lab=vbn}
C {lab_pin.sym} 420 1470 0 0 {name=p177 lab=vss}
C {lab_pin.sym} 420 1440 0 0 {name=p178 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1440 0 0 {name=MU6_3 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 1410 0 0 {name=p179 lab=c6}
C {lab_pin.sym} 780 1440 0 0 {name=p180 lab=vbn}
C {lab_pin.sym} 820 1470 0 0 {name=p181 lab=vss}
C {lab_pin.sym} 820 1440 0 0 {name=p182 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1440 0 0 {name=MU6_4 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 1410 0 0 {name=p183 lab=c6}
C {lab_pin.sym} 1180 1440 0 0 {name=p184 lab=vbn}
C {lab_pin.sym} 1220 1470 0 0 {name=p185 lab=vss}
C {lab_pin.sym} 1220 1440 0 0 {name=p186 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1440 0 0 {name=MC6 w=8u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 1410 0 0 {name=p187 lab=s6}
C {lab_pin.sym} 1580 1440 0 0 {name=p188 lab=vcasn}
C {lab_pin.sym} 1620 1470 0 0 {name=p189 lab=c6}
C {lab_pin.sym} 1620 1440 0 0 {name=p190 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1440 0 0 {name=MON6 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 1470 0 0 {name=p191 lab=drainbus}
C {lab_pin.sym} 1980 1440 0 0 {name=p192 lab=b6_n}
C {lab_pin.sym} 2020 1410 0 0 {name=p193 lab=s6}
C {lab_pin.sym} 2020 1440 0 0 {name=p194 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1680 0 0 {name=MOFF6 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1710 0 0 {name=p195 lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=p196 lab=b6}
C {lab_pin.sym} 20 1650 0 0 {name=p197 lab=s6}
C {lab_pin.sym} 20 1680 0 0 {name=p198 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1680 0 0 {name=MTR w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1710 0 0 {name=p199 lab=tapr}
C {lab_pin.sym} 380 1680 0 0 {name=p200 lab=sign_n}
C {lab_pin.sym} 420 1650 0 0 {name=p201 lab=tapbus}
C {lab_pin.sym} 420 1680 0 0 {name=p202 lab=vdd}
T {carries up to 15 units} 340 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1680 0 0 {name=MTL w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 1710 0 0 {name=p203 lab=tapl}
C {lab_pin.sym} 780 1680 0 0 {name=p204 lab=sign}
C {lab_pin.sym} 820 1650 0 0 {name=p205 lab=tapbus}
C {lab_pin.sym} 820 1680 0 0 {name=p206 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1680 0 0 {name=MDR w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 1710 0 0 {name=p207 lab=dr}
C {lab_pin.sym} 1180 1680 0 0 {name=p208 lab=sign_n}
C {lab_pin.sym} 1220 1650 0 0 {name=p209 lab=drainbus}
C {lab_pin.sym} 1220 1680 0 0 {name=p210 lab=vdd}
T {carries up to 7 units} 1140 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1680 0 0 {name=MDL w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 1710 0 0 {name=p211 lab=dl}
C {lab_pin.sym} 1580 1680 0 0 {name=p212 lab=sign}
C {lab_pin.sym} 1620 1650 0 0 {name=p213 lab=drainbus}
C {lab_pin.sym} 1620 1680 0 0 {name=p214 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1680 0 0 {name=MUH w=1u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 1650 0 0 {name=p215 lab=ch}
C {lab_pin.sym} 1980 1680 0 0 {name=p216 lab=vbn}
C {lab_pin.sym} 2020 1710 0 0 {name=p217 lab=vss}
C {lab_pin.sym} 2020 1680 0 0 {name=p218 lab=vss}
T {half unit, 10 % is enough} 1940 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1920 0 0 {name=MCH w=1u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1890 0 0 {name=p219 lab=sh}
C {lab_pin.sym} -20 1920 0 0 {name=p220 lab=vcasn}
C {lab_pin.sym} 20 1950 0 0 {name=p221 lab=ch}
C {lab_pin.sym} 20 1920 0 0 {name=p222 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1920 0 0 {name=MHON w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1950 0 0 {name=p223 lab=halfbus}
C {lab_pin.sym} 380 1920 0 0 {name=p224 lab=half_n}
C {lab_pin.sym} 420 1890 0 0 {name=p225 lab=sh}
C {lab_pin.sym} 420 1920 0 0 {name=p226 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1920 0 0 {name=MHOFF w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 1950 0 0 {name=p227 lab=vdd}
C {lab_pin.sym} 780 1920 0 0 {name=p228 lab=half}
C {lab_pin.sym} 820 1890 0 0 {name=p229 lab=sh}
C {lab_pin.sym} 820 1920 0 0 {name=p230 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1920 0 0 {name=MHL w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 1950 0 0 {name=p231 lab=tapl}
C {lab_pin.sym} 1180 1920 0 0 {name=p232 lab=sign_n}
C {lab_pin.sym} 1220 1890 0 0 {name=p233 lab=halfbus}
C {lab_pin.sym} 1220 1920 0 0 {name=p234 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1920 0 0 {name=MHR w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 1950 0 0 {name=p235 lab=tapr}
C {lab_pin.sym} 1580 1920 0 0 {name=p236 lab=sign}
C {lab_pin.sym} 1620 1890 0 0 {name=p237 lab=halfbus}
C {lab_pin.sym} 1620 1920 0 0 {name=p238 lab=vdd}
