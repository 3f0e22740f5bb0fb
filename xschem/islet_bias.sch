v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_bias, typed out by scripts/schematic.tcl from xschem/src/islet_bias.tcl} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pd_n}
C {ipin.sym} -400 40 0 0 {name=p2 lab=pd}
C {opin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 120 0 0 {name=p4 lab=vcasn}
C {opin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {opin.sym} -400 200 0 0 {name=p6 lab=bias_ok}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd_logic}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=1u l=4.5u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=p10 lab=core_n}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=core_n}
C {lab_pin.sym} 20 30 0 0 {name=p12 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p13 lab=vss}
T {tail density, 1.7 uA} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 w=4u l=4.5u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 420 -30 0 0 {name=p14 lab=core_p}
C {lab_pin.sym} 380 0 0 0 {name=p15 lab=core_n}
C {lab_pin.sym} 420 30 0 0 {name=p16 lab=degen}
C {lab_pin.sym} 420 0 0 0 {name=p17 lab=vss}
T {four times MN1} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RS w=1u l=419u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p18 lab=degen}
C {lab_pin.sym} 800 30 0 0 {name=p19 lab=vss}
T {sets gm of MN1} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 w=3.5u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 30 0 0 {name=p20 lab=core_n}
C {lab_pin.sym} 1180 0 0 0 {name=p21 lab=core_p}
C {lab_pin.sym} 1220 -30 0 0 {name=p22 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=p23 lab=vdd}
T {vbp density} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP2 w=3.5u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 30 0 0 {name=p24 lab=core_p}
C {lab_pin.sym} 1580 0 0 0 {name=p25 lab=core_p}
C {lab_pin.sym} 1620 -30 0 0 {name=p26 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=p27 lab=vdd}
T {vbp density} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MD1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 30 0 0 {name=p28 lab=core_p}
C {lab_pin.sym} 1980 0 0 0 {name=p29 lab=pd_n}
C {lab_pin.sym} 2020 -30 0 0 {name=p30 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=p31 lab=vdd}
T {power-down clamp} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MD2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 210 0 0 {name=p32 lab=core_n}
C {lab_pin.sym} -20 240 0 0 {name=p33 lab=pd}
C {lab_pin.sym} 20 270 0 0 {name=p34 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=p35 lab=vss}
T {power-down clamp} -60 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=MS1 w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 210 0 0 {name=p36 lab=sense}
C {lab_pin.sym} 380 240 0 0 {name=p37 lab=core_n}
C {lab_pin.sym} 420 270 0 0 {name=p38 lab=vss}
C {lab_pin.sym} 420 240 0 0 {name=p39 lab=vss}
T {trips at a few % of the core current} 340 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=MS2 w=0.5u l=150u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 270 0 0 {name=p40 lab=pullup_low}
C {lab_pin.sym} 780 240 0 0 {name=p41 lab=vss}
C {lab_pin.sym} 820 210 0 0 {name=p42 lab=pullup}
C {lab_pin.sym} 820 240 0 0 {name=p43 lab=vdd}
T {0.3 uA, all the start-up draws while running} 740 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 240 0 0 {name=MS3 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 270 0 0 {name=p44 lab=pullup}
C {lab_pin.sym} 1180 240 0 0 {name=p45 lab=pd}
C {lab_pin.sym} 1220 210 0 0 {name=p46 lab=vdd}
C {lab_pin.sym} 1220 240 0 0 {name=p47 lab=vdd}
T {off in power-down} 1140 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 240 0 0 {name=MS6 w=0.5u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 270 0 0 {name=p48 lab=sense}
C {lab_pin.sym} 1580 240 0 0 {name=p49 lab=vss}
C {lab_pin.sym} 1620 210 0 0 {name=p50 lab=pullup_low}
C {lab_pin.sym} 1620 240 0 0 {name=p51 lab=vdd}
T {cascode} 1540 285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 240 0 0 {name=CS w=3.2u l=3.2u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2000 210 0 0 {name=p52 lab=sense}
C {lab_pin.sym} 2000 270 0 0 {name=p53 lab=vdd}
T {15 fF, sense follows a fast ramp} 1940 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MS4 w=0.5u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 450 0 0 {name=p54 lab=core_p}
C {lab_pin.sym} -20 480 0 0 {name=p55 lab=sense}
C {lab_pin.sym} 20 510 0 0 {name=p56 lab=kick}
C {lab_pin.sym} 20 480 0 0 {name=p57 lab=vss}
T {kick switch} -60 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=MS7 w=0.5u l=100u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 450 0 0 {name=p58 lab=kick}
C {lab_pin.sym} 380 480 0 0 {name=p59 lab=vdd}
C {lab_pin.sym} 420 510 0 0 {name=p60 lab=limit}
C {lab_pin.sym} 420 480 0 0 {name=p61 lab=vss}
T {limits the kick to about the core current} 340 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MS8 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 450 0 0 {name=p62 lab=limit}
C {lab_pin.sym} 780 480 0 0 {name=p63 lab=pd_n}
C {lab_pin.sym} 820 510 0 0 {name=p64 lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=p65 lab=vss}
T {no kick in power-down} 740 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 480 0 0 {name=MS5 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 510 0 0 {name=p66 lab=sense}
C {lab_pin.sym} 1180 480 0 0 {name=p67 lab=pd_n}
C {lab_pin.sym} 1220 450 0 0 {name=p68 lab=vdd}
C {lab_pin.sym} 1220 480 0 0 {name=p69 lab=vdd}
T {power-down preset} 1140 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 480 0 0 {name=MP3 w=1.75u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 510 0 0 {name=p70 lab=drive}
C {lab_pin.sym} 1580 480 0 0 {name=p71 lab=core_p}
C {lab_pin.sym} 1620 450 0 0 {name=p72 lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=p73 lab=vdd}
T {half of MP1, 0.86 uA} 1540 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 480 0 0 {name=MR1 w=1u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 450 0 0 {name=p74 lab=drive}
C {lab_pin.sym} 1980 480 0 0 {name=p75 lab=drive}
C {lab_pin.sym} 2020 510 0 0 {name=p76 lab=replica}
C {lab_pin.sym} 2020 480 0 0 {name=p77 lab=vss}
T {replica of one MF finger} 1940 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MR2 w=1u l=9u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 690 0 0 {name=p78 lab=replica}
C {lab_pin.sym} -20 720 0 0 {name=p79 lab=replica}
C {lab_pin.sym} 20 750 0 0 {name=p80 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=p81 lab=vss}
T {MN1 density at half the current} -60 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=MF w=4u l=1u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 420 690 0 0 {name=p82 lab=vdd}
C {lab_pin.sym} 380 720 0 0 {name=p83 lab=drive}
C {lab_pin.sym} 420 750 0 0 {name=p84 lab=vbn}
C {lab_pin.sym} 420 720 0 0 {name=p85 lab=vss}
T {four replicas, 3.4 uA} 340 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 720 0 0 {name=ML w=4u l=9u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 820 690 0 0 {name=p86 lab=vbn}
C {lab_pin.sym} 780 720 0 0 {name=p87 lab=vbn}
C {lab_pin.sym} 820 750 0 0 {name=p88 lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=p89 lab=vss}
T {twice MN1 for the 3.4 uA of MF} 740 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 720 0 0 {name=MD3 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 690 0 0 {name=p90 lab=vbn}
C {lab_pin.sym} 1180 720 0 0 {name=p91 lab=pd}
C {lab_pin.sym} 1220 750 0 0 {name=p92 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=p93 lab=vss}
T {power-down clamp} 1140 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 720 0 0 {name=MD4 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 690 0 0 {name=p94 lab=drive}
C {lab_pin.sym} 1580 720 0 0 {name=p95 lab=pd}
C {lab_pin.sym} 1620 750 0 0 {name=p96 lab=vss}
C {lab_pin.sym} 1620 720 0 0 {name=p97 lab=vss}
T {power-down clamp} 1540 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 720 0 0 {name=MB1 w=4u l=4.5u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2020 690 0 0 {name=p98 lab=vbp}
C {lab_pin.sym} 1980 720 0 0 {name=p99 lab=core_n}
C {lab_pin.sym} 2020 750 0 0 {name=p100 lab=vss}
C {lab_pin.sym} 2020 720 0 0 {name=p101 lab=vss}
T {four fingers of MN1, so the 1.6 pF line settles within 0.3 us of a wake} 1940 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MB2 w=12.8u l=4u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 990 0 0 {name=p102 lab=vbp}
C {lab_pin.sym} -20 960 0 0 {name=p103 lab=vbp}
C {lab_pin.sym} 20 930 0 0 {name=p104 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=p105 lab=vdd}
T {2 uA per square, as the stage-2 sources} -60 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 960 0 0 {name=MD5 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 990 0 0 {name=p106 lab=vbp}
C {lab_pin.sym} 380 960 0 0 {name=p107 lab=pd_n}
C {lab_pin.sym} 420 930 0 0 {name=p108 lab=vdd}
C {lab_pin.sym} 420 960 0 0 {name=p109 lab=vdd}
T {power-down clamp} 340 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 960 0 0 {name=MK1 w=3.35u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 990 0 0 {name=p110 lab=line_low}
C {lab_pin.sym} 780 960 0 0 {name=p111 lab=core_p}
C {lab_pin.sym} 820 930 0 0 {name=p112 lab=vdd}
C {lab_pin.sym} 820 960 0 0 {name=p113 lab=vdd}
T {0.96 of MP1} 740 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 960 0 0 {name=MK2 w=2u l=9u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 930 0 0 {name=p114 lab=line_low}
C {lab_pin.sym} 1180 960 0 0 {name=p115 lab=vbn}
C {lab_pin.sym} 1220 990 0 0 {name=p116 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=p117 lab=vss}
T {MN1 density on the line} 1140 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 960 0 0 {name=MD6 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 990 0 0 {name=p118 lab=line_low}
C {lab_pin.sym} 1580 960 0 0 {name=p119 lab=pd_n}
C {lab_pin.sym} 1620 930 0 0 {name=p120 lab=vdd}
C {lab_pin.sym} 1620 960 0 0 {name=p121 lab=vdd}
T {not ready in power-down} 1540 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 960 0 0 {name=MK3 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 990 0 0 {name=p122 lab=nor_mid}
C {lab_pin.sym} 1980 960 0 0 {name=p123 lab=line_low}
C {lab_pin.sym} 2020 930 0 0 {name=p124 lab=vdd}
C {lab_pin.sym} 2020 960 0 0 {name=p125 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MK4 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1230 0 0 {name=p126 lab=ready}
C {lab_pin.sym} -20 1200 0 0 {name=p127 lab=sense}
C {lab_pin.sym} 20 1170 0 0 {name=p128 lab=nor_mid}
C {lab_pin.sym} 20 1200 0 0 {name=p129 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MK5 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1170 0 0 {name=p130 lab=ready}
C {lab_pin.sym} 380 1200 0 0 {name=p131 lab=line_low}
C {lab_pin.sym} 420 1230 0 0 {name=p132 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=p133 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MK6 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 1170 0 0 {name=p134 lab=ready}
C {lab_pin.sym} 780 1200 0 0 {name=p135 lab=sense}
C {lab_pin.sym} 820 1230 0 0 {name=p136 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=p137 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MK7 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 1230 0 0 {name=p138 lab=ready_b}
C {lab_pin.sym} 1180 1200 0 0 {name=p139 lab=ready}
C {lab_pin.sym} 1220 1170 0 0 {name=p140 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=p141 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MK8 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 1170 0 0 {name=p142 lab=ready_b}
C {lab_pin.sym} 1580 1200 0 0 {name=p143 lab=ready}
C {lab_pin.sym} 1620 1230 0 0 {name=p144 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=p145 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MO1 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 1230 0 0 {name=p146 lab=ready_low}
C {lab_pin.sym} 1980 1200 0 0 {name=p147 lab=ready}
C {lab_pin.sym} 2020 1170 0 0 {name=p148 lab=vdd_logic}
C {lab_pin.sym} 2020 1200 0 0 {name=p149 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MO2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1410 0 0 {name=p150 lab=ready_low}
C {lab_pin.sym} -20 1440 0 0 {name=p151 lab=ready}
C {lab_pin.sym} 20 1470 0 0 {name=p152 lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=p153 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1440 0 0 {name=MO3 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1470 0 0 {name=p154 lab=bias_ok}
C {lab_pin.sym} 380 1440 0 0 {name=p155 lab=ready_low}
C {lab_pin.sym} 420 1410 0 0 {name=p156 lab=vdd_logic}
C {lab_pin.sym} 420 1440 0 0 {name=p157 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1440 0 0 {name=MO4 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 1410 0 0 {name=p158 lab=bias_ok}
C {lab_pin.sym} 780 1440 0 0 {name=p159 lab=ready_low}
C {lab_pin.sym} 820 1470 0 0 {name=p160 lab=vss}
C {lab_pin.sym} 820 1440 0 0 {name=p161 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1440 0 0 {name=MV1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 1470 0 0 {name=p162 lab=slow_top}
C {lab_pin.sym} 1180 1440 0 0 {name=p163 lab=pd}
C {lab_pin.sym} 1220 1410 0 0 {name=p164 lab=vdd}
C {lab_pin.sym} 1220 1440 0 0 {name=p165 lab=vdd}
T {off in power-down} 1140 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1440 0 0 {name=RV1 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1600 1410 0 0 {name=p166 lab=slow_top}
C {lab_pin.sym} 1600 1470 0 0 {name=p167 lab=slow1}
T {220 kohm unit, 1.5 uA} 1540 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1440 0 0 {name=RV2 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 2000 1410 0 0 {name=p168 lab=slow1}
C {lab_pin.sym} 2000 1470 0 0 {name=p169 lab=slow2}
T {220 kohm unit, 1.5 uA} 1940 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1680 0 0 {name=RV3 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 0 1650 0 0 {name=p170 lab=slow2}
C {lab_pin.sym} 0 1710 0 0 {name=p171 lab=slow3}
T {220 kohm unit, 1.5 uA} -60 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1680 0 0 {name=RV4 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 400 1650 0 0 {name=p172 lab=slow3}
C {lab_pin.sym} 400 1710 0 0 {name=p173 lab=vcasn}
T {220 kohm unit, 1.5 uA} 340 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1680 0 0 {name=RV5 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 800 1650 0 0 {name=p174 lab=vcasn}
C {lab_pin.sym} 800 1710 0 0 {name=p175 lab=slow5}
T {220 kohm unit, 1.5 uA} 740 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1680 0 0 {name=RV6 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1200 1650 0 0 {name=p176 lab=slow5}
C {lab_pin.sym} 1200 1710 0 0 {name=p177 lab=slow6}
T {220 kohm unit, 1.5 uA} 1140 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1680 0 0 {name=RV7 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1600 1650 0 0 {name=p178 lab=slow6}
C {lab_pin.sym} 1600 1710 0 0 {name=p179 lab=slow7}
T {220 kohm unit, 1.5 uA} 1540 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1680 0 0 {name=RV8 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 2000 1650 0 0 {name=p180 lab=slow7}
C {lab_pin.sym} 2000 1710 0 0 {name=p181 lab=slow8}
T {220 kohm unit, 1.5 uA} 1940 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=RV9 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 0 1890 0 0 {name=p182 lab=slow8}
C {lab_pin.sym} 0 1950 0 0 {name=p183 lab=slow9}
T {220 kohm unit, 1.5 uA} -60 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1920 0 0 {name=RV10 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 400 1890 0 0 {name=p184 lab=slow9}
C {lab_pin.sym} 400 1950 0 0 {name=p185 lab=vss}
T {220 kohm unit, 1.5 uA} 340 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1920 0 0 {name=MV2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 1890 0 0 {name=p186 lab=vcasn}
C {lab_pin.sym} 780 1920 0 0 {name=p187 lab=pd}
C {lab_pin.sym} 820 1950 0 0 {name=p188 lab=vss}
C {lab_pin.sym} 820 1920 0 0 {name=p189 lab=vss}
T {power-down clamp} 740 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1920 0 0 {name=MV3 w=8u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 1950 0 0 {name=p190 lab=fast_mid}
C {lab_pin.sym} 1180 1920 0 0 {name=p191 lab=pd}
C {lab_pin.sym} 1220 1890 0 0 {name=p192 lab=vdd}
C {lab_pin.sym} 1220 1920 0 0 {name=p193 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1920 0 0 {name=MV4 w=8u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 1950 0 0 {name=p194 lab=fast_top}
C {lab_pin.sym} 1580 1920 0 0 {name=p195 lab=ready}
C {lab_pin.sym} 1620 1890 0 0 {name=p196 lab=fast_mid}
C {lab_pin.sym} 1620 1920 0 0 {name=p197 lab=vdd}
C {sg13g2_pr/rppd.sym} 2000 1920 0 0 {name=RF1 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 2000 1890 0 0 {name=p198 lab=fast_top}
C {lab_pin.sym} 2000 1950 0 0 {name=p199 lab=fast1}
T {22 kohm unit, 15 uA} 1940 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2160 0 0 {name=RF2 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 0 2130 0 0 {name=p200 lab=fast1}
C {lab_pin.sym} 0 2190 0 0 {name=p201 lab=fast2}
T {22 kohm unit, 15 uA} -60 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2160 0 0 {name=RF3 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 400 2130 0 0 {name=p202 lab=fast2}
C {lab_pin.sym} 400 2190 0 0 {name=p203 lab=fast3}
T {22 kohm unit, 15 uA} 340 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2160 0 0 {name=RF4 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 800 2130 0 0 {name=p204 lab=fast3}
C {lab_pin.sym} 800 2190 0 0 {name=p205 lab=vcasn}
T {22 kohm unit, 15 uA} 740 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2160 0 0 {name=RF5 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1200 2130 0 0 {name=p206 lab=vcasn}
C {lab_pin.sym} 1200 2190 0 0 {name=p207 lab=fast5}
T {22 kohm unit, 15 uA} 1140 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2160 0 0 {name=RF6 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1600 2130 0 0 {name=p208 lab=fast5}
C {lab_pin.sym} 1600 2190 0 0 {name=p209 lab=fast6}
T {22 kohm unit, 15 uA} 1540 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2160 0 0 {name=RF7 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 2000 2130 0 0 {name=p210 lab=fast6}
C {lab_pin.sym} 2000 2190 0 0 {name=p211 lab=fast7}
T {22 kohm unit, 15 uA} 1940 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RF8 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=p212 lab=fast7}
C {lab_pin.sym} 0 2430 0 0 {name=p213 lab=fast8}
T {22 kohm unit, 15 uA} -60 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=RF9 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 400 2370 0 0 {name=p214 lab=fast8}
C {lab_pin.sym} 400 2430 0 0 {name=p215 lab=fast9}
T {22 kohm unit, 15 uA} 340 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=RF10 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 800 2370 0 0 {name=p216 lab=fast9}
C {lab_pin.sym} 800 2430 0 0 {name=p217 lab=fast_bottom}
T {22 kohm unit, 15 uA} 740 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MV5 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 2370 0 0 {name=p218 lab=fast_bottom}
C {lab_pin.sym} 1180 2400 0 0 {name=p219 lab=ready_b}
C {lab_pin.sym} 1220 2430 0 0 {name=p220 lab=fast_low}
C {lab_pin.sym} 1220 2400 0 0 {name=p221 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=MV6 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 2370 0 0 {name=p222 lab=fast_low}
C {lab_pin.sym} 1580 2400 0 0 {name=p223 lab=pd_n}
C {lab_pin.sym} 1620 2430 0 0 {name=p224 lab=vss}
C {lab_pin.sym} 1620 2400 0 0 {name=p225 lab=vss}
