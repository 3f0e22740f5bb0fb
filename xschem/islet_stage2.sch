v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_stage2, typed out by scripts/schematic.tcl from xschem/src/islet_stage2.tcl} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=dl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dr}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=cal}
C {ipin.sym} -400 160 0 0 {name=p5 lab=cal_n}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pre}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pre_n}
C {ipin.sym} -400 280 0 0 {name=p8 lab=pd}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbp}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vref}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB1 w=10u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 30 0 0 {name=p13 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=p14 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=p16 lab=vdd}
T {5 uA from the bias cell's reference} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB2 w=2.5u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=p17 lab=nb}
C {lab_pin.sym} 380 0 0 0 {name=p18 lab=nb}
C {lab_pin.sym} 420 30 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=p20 lab=vss}
T {diode of the local sink line} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MB3 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=p21 lab=nb}
C {lab_pin.sym} 780 0 0 0 {name=p22 lab=pd}
C {lab_pin.sym} 820 30 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=p24 lab=vss}
T {holds the sink line low in power-down} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MB4 w=10u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 30 0 0 {name=p25 lab=ncas}
C {lab_pin.sym} 1180 0 0 0 {name=p26 lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=p27 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=p28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MB5 w=1.2u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=p29 lab=ncas}
C {lab_pin.sym} 1580 0 0 0 {name=p30 lab=ncas}
C {lab_pin.sym} 1620 30 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=p32 lab=vss}
T {one Vdsat above the mirror gate} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MB6 w=4u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 30 0 0 {name=p33 lab=pcas}
C {lab_pin.sym} 1980 0 0 0 {name=p34 lab=pcas}
C {lab_pin.sym} 2020 -30 0 0 {name=p35 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=p36 lab=vdd}
T {puts pcas 1.3 V below the supply} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MB7 w=2.5u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 210 0 0 {name=p37 lab=pcas}
C {lab_pin.sym} -20 240 0 0 {name=p38 lab=nb}
C {lab_pin.sym} 20 270 0 0 {name=p39 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=p40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=MIL w=10u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 210 0 0 {name=p41 lab=fl}
C {lab_pin.sym} 380 240 0 0 {name=p42 lab=dl}
C {lab_pin.sym} 420 270 0 0 {name=p43 lab=el}
C {lab_pin.sym} 420 240 0 0 {name=p44 lab=vss}
T {gm about 130 uS at 5 uA before degeneration} 340 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=MIR w=10u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 210 0 0 {name=p45 lab=fr}
C {lab_pin.sym} 780 240 0 0 {name=p46 lab=dr}
C {lab_pin.sym} 820 270 0 0 {name=p47 lab=er}
C {lab_pin.sym} 820 240 0 0 {name=p48 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 240 0 0 {name=RSL w=1u l=308u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1200 210 0 0 {name=p49 lab=el}
C {lab_pin.sym} 1200 270 0 0 {name=p50 lab=tail2}
T {80 kohm, sets gm2 and with the pair loads the UGB} 1140 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 240 0 0 {name=RSR w=1u l=308u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1600 210 0 0 {name=p51 lab=er}
C {lab_pin.sym} 1600 270 0 0 {name=p52 lab=tail2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 240 0 0 {name=MT2 w=5u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 210 0 0 {name=p53 lab=tail2}
C {lab_pin.sym} 1980 240 0 0 {name=p54 lab=nb}
C {lab_pin.sym} 2020 270 0 0 {name=p55 lab=vss}
C {lab_pin.sym} 2020 240 0 0 {name=p56 lab=vss}
T {10 uA} 1940 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MPL w=20u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 510 0 0 {name=p57 lab=fl}
C {lab_pin.sym} -20 480 0 0 {name=p58 lab=vbp}
C {lab_pin.sym} 20 450 0 0 {name=p59 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=p60 lab=vdd}
T {10 uA, Vdsat under 0.35 V} -60 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 480 0 0 {name=MPR w=20u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 510 0 0 {name=p61 lab=fr}
C {lab_pin.sym} 380 480 0 0 {name=p62 lab=vbp}
C {lab_pin.sym} 420 450 0 0 {name=p63 lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=p64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 480 0 0 {name=MPCL w=10u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 510 0 0 {name=p65 lab=ml}
C {lab_pin.sym} 780 480 0 0 {name=p66 lab=pcas}
C {lab_pin.sym} 820 450 0 0 {name=p67 lab=fl}
C {lab_pin.sym} 820 480 0 0 {name=p68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 480 0 0 {name=MPCR w=10u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 510 0 0 {name=p69 lab=x}
C {lab_pin.sym} 1180 480 0 0 {name=p70 lab=pcas}
C {lab_pin.sym} 1220 450 0 0 {name=p71 lab=fr}
C {lab_pin.sym} 1220 480 0 0 {name=p72 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MNCL w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 450 0 0 {name=p73 lab=ml}
C {lab_pin.sym} 1580 480 0 0 {name=p74 lab=ncas}
C {lab_pin.sym} 1620 510 0 0 {name=p75 lab=sl}
C {lab_pin.sym} 1620 480 0 0 {name=p76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 480 0 0 {name=MNCR w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 450 0 0 {name=p77 lab=x}
C {lab_pin.sym} 1980 480 0 0 {name=p78 lab=ncas}
C {lab_pin.sym} 2020 510 0 0 {name=p79 lab=sr}
C {lab_pin.sym} 2020 480 0 0 {name=p80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MNL w=4u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 690 0 0 {name=p81 lab=sl}
C {lab_pin.sym} -20 720 0 0 {name=p82 lab=ml}
C {lab_pin.sym} 20 750 0 0 {name=p83 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=p84 lab=vss}
T {wide-swing cascode mirror, 5 uA} -60 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=MNR w=4u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 690 0 0 {name=p85 lab=sr}
C {lab_pin.sym} 380 720 0 0 {name=p86 lab=ml}
C {lab_pin.sym} 420 750 0 0 {name=p87 lab=vss}
C {lab_pin.sym} 420 720 0 0 {name=p88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 720 0 0 {name=MXP w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 750 0 0 {name=p89 lab=x}
C {lab_pin.sym} 780 720 0 0 {name=p90 lab=pd_n}
C {lab_pin.sym} 820 690 0 0 {name=p91 lab=vdd}
C {lab_pin.sym} 820 720 0 0 {name=p92 lab=vdd}
T {turns the output device off in power-down} 740 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 720 0 0 {name=MXI1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 750 0 0 {name=p93 lab=pd_n}
C {lab_pin.sym} 1180 720 0 0 {name=p94 lab=pd}
C {lab_pin.sym} 1220 690 0 0 {name=p95 lab=vdd}
C {lab_pin.sym} 1220 720 0 0 {name=p96 lab=vdd}
T {local inverter for the power-down clamp} 1140 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 720 0 0 {name=MXI2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 690 0 0 {name=p97 lab=pd_n}
C {lab_pin.sym} 1580 720 0 0 {name=p98 lab=pd}
C {lab_pin.sym} 1620 750 0 0 {name=p99 lab=vss}
C {lab_pin.sym} 1620 720 0 0 {name=p100 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 720 0 0 {name=MO w=240u l=0.45u ng=16 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2020 750 0 0 {name=p101 lab=out}
C {lab_pin.sym} 1980 720 0 0 {name=p102 lab=x}
C {lab_pin.sym} 2020 690 0 0 {name=p103 lab=vdd}
C {lab_pin.sym} 2020 720 0 0 {name=p104 lab=vdd}
T {200 uA near weak inversion, gm about 2.4 mS for a 38 MHz pole at 10 pF} 1940 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MS w=100u l=2u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 930 0 0 {name=p105 lab=out}
C {lab_pin.sym} -20 960 0 0 {name=p106 lab=nb}
C {lab_pin.sym} 20 990 0 0 {name=p107 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=p108 lab=vss}
T {40 times the local diode} -60 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 960 0 0 {name=RZ w=4u l=4u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 400 930 0 0 {name=p109 lab=x}
C {lab_pin.sym} 400 990 0 0 {name=p110 lab=m}
T {about 300 ohm, with the switch near 1/gm of the output device} 340 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 960 0 0 {name=CC w=46u l=46u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 930 0 0 {name=p111 lab=m}
C {lab_pin.sym} 800 990 0 0 {name=p112 lab=q}
T {3.2 pF for a UGB near 6 MHz} 740 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 960 0 0 {name=MQO1 w=10u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 930 0 0 {name=p113 lab=q}
C {lab_pin.sym} 1180 960 0 0 {name=p114 lab=cal_n}
C {lab_pin.sym} 1220 990 0 0 {name=p115 lab=out}
C {lab_pin.sym} 1220 960 0 0 {name=p116 lab=vss}
T {closed in normal operation, part of the zero resistance} 1140 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 960 0 0 {name=MQO2 w=20u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 990 0 0 {name=p117 lab=q}
C {lab_pin.sym} 1580 960 0 0 {name=p118 lab=cal}
C {lab_pin.sym} 1620 930 0 0 {name=p119 lab=out}
C {lab_pin.sym} 1620 960 0 0 {name=p120 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 960 0 0 {name=MQP1 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 930 0 0 {name=p121 lab=q}
C {lab_pin.sym} 1980 960 0 0 {name=p122 lab=pre}
C {lab_pin.sym} 2020 990 0 0 {name=p123 lab=out}
C {lab_pin.sym} 2020 960 0 0 {name=p124 lab=vss}
T {also closed during the preset, which runs as a follower} 1940 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MQP2 w=8u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1230 0 0 {name=p125 lab=q}
C {lab_pin.sym} -20 1200 0 0 {name=p126 lab=pre_n}
C {lab_pin.sym} 20 1170 0 0 {name=p127 lab=out}
C {lab_pin.sym} 20 1200 0 0 {name=p128 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MQR1 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1170 0 0 {name=p129 lab=q}
C {lab_pin.sym} 380 1200 0 0 {name=p130 lab=cal}
C {lab_pin.sym} 420 1230 0 0 {name=p131 lab=qr}
C {lab_pin.sym} 420 1200 0 0 {name=p132 lab=vss}
T {holds the plate at vref while out integrates} 340 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MQR2 w=8u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 1230 0 0 {name=p133 lab=q}
C {lab_pin.sym} 780 1200 0 0 {name=p134 lab=cal_n}
C {lab_pin.sym} 820 1170 0 0 {name=p135 lab=qr}
C {lab_pin.sym} 820 1200 0 0 {name=p136 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MQR3 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 1170 0 0 {name=p137 lab=qr}
C {lab_pin.sym} 1180 1200 0 0 {name=p138 lab=pre_n}
C {lab_pin.sym} 1220 1230 0 0 {name=p139 lab=vref}
C {lab_pin.sym} 1220 1200 0 0 {name=p140 lab=vss}
T {opens during the preset} 1140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MQR4 w=8u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 1230 0 0 {name=p141 lab=qr}
C {lab_pin.sym} 1580 1200 0 0 {name=p142 lab=pre}
C {lab_pin.sym} 1620 1170 0 0 {name=p143 lab=vref}
C {lab_pin.sym} 1620 1200 0 0 {name=p144 lab=vdd}
