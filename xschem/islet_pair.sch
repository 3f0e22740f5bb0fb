v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_pair, typed out by scripts/schematic.tcl from xschem/src/islet_pair.tcl} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=cal}
C {ipin.sym} -400 160 0 0 {name=p5 lab=cal_n}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pre}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pre_n}
C {iopin.sym} -400 280 0 0 {name=p8 lab=out}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbn}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vcasn}
C {iopin.sym} -400 400 0 0 {name=p11 lab=dl}
C {iopin.sym} -400 440 0 0 {name=p12 lab=dr}
C {iopin.sym} -400 480 0 0 {name=p13 lab=tapl}
C {iopin.sym} -400 520 0 0 {name=p14 lab=tapr}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSP1 w=10u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 0 {name=p17 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=p18 lab=cal_n}
C {lab_pin.sym} 20 30 0 0 {name=p19 lab=gp}
C {lab_pin.sym} 20 0 0 0 {name=p20 lab=vss}
T {about 0.5 kohm with the PMOS, small beside the noise budget} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MSP2 w=20u l=0.45u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 420 30 0 0 {name=p21 lab=inp}
C {lab_pin.sym} 380 0 0 0 {name=p22 lab=cal}
C {lab_pin.sym} 420 -30 0 0 {name=p23 lab=gp}
C {lab_pin.sym} 420 0 0 0 {name=p24 lab=vdd}
T {PMOS half of the gate} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MSN1 w=10u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 820 -30 0 0 {name=p25 lab=inn}
C {lab_pin.sym} 780 0 0 0 {name=p26 lab=cal_n}
C {lab_pin.sym} 820 30 0 0 {name=p27 lab=gn}
C {lab_pin.sym} 820 0 0 0 {name=p28 lab=vss}
T {same as the inp switch} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MSN2 w=20u l=0.45u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 30 0 0 {name=p29 lab=inn}
C {lab_pin.sym} 1180 0 0 0 {name=p30 lab=cal}
C {lab_pin.sym} 1220 -30 0 0 {name=p31 lab=gn}
C {lab_pin.sym} 1220 0 0 0 {name=p32 lab=vdd}
T {same as the inp switch} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MRP1 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=p33 lab=gp}
C {lab_pin.sym} 1580 0 0 0 {name=p34 lab=cal}
C {lab_pin.sym} 1620 30 0 0 {name=p35 lab=vref}
C {lab_pin.sym} 1620 0 0 0 {name=p36 lab=vss}
T {settles the gates within the 8-cycle wait} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MRP2 w=4u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 30 0 0 {name=p37 lab=gp}
C {lab_pin.sym} 1980 0 0 0 {name=p38 lab=cal_n}
C {lab_pin.sym} 2020 -30 0 0 {name=p39 lab=vref}
C {lab_pin.sym} 2020 0 0 0 {name=p40 lab=vdd}
T {PMOS half} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MRN1 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 210 0 0 {name=p41 lab=gn}
C {lab_pin.sym} -20 240 0 0 {name=p42 lab=cal}
C {lab_pin.sym} 20 270 0 0 {name=p43 lab=gnref}
C {lab_pin.sym} 20 240 0 0 {name=p44 lab=vss}
T {same as the gp shunt} -60 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 240 0 0 {name=MRN2 w=4u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 270 0 0 {name=p45 lab=gn}
C {lab_pin.sym} 380 240 0 0 {name=p46 lab=cal_n}
C {lab_pin.sym} 420 210 0 0 {name=p47 lab=gnref}
C {lab_pin.sym} 420 240 0 0 {name=p48 lab=vdd}
T {PMOS half} 340 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=MRN3 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 210 0 0 {name=p49 lab=gnref}
C {lab_pin.sym} 780 240 0 0 {name=p50 lab=pre_n}
C {lab_pin.sym} 820 270 0 0 {name=p51 lab=vref}
C {lab_pin.sym} 820 240 0 0 {name=p52 lab=vss}
T {opens during the preset} 740 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 240 0 0 {name=MRN4 w=4u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 270 0 0 {name=p53 lab=gnref}
C {lab_pin.sym} 1180 240 0 0 {name=p54 lab=pre}
C {lab_pin.sym} 1220 210 0 0 {name=p55 lab=vref}
C {lab_pin.sym} 1220 240 0 0 {name=p56 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=MFB1 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 210 0 0 {name=p57 lab=gn}
C {lab_pin.sym} 1580 240 0 0 {name=p58 lab=pre}
C {lab_pin.sym} 1620 270 0 0 {name=p59 lab=out}
C {lab_pin.sym} 1620 240 0 0 {name=p60 lab=vss}
T {settles out to vref plus the offset within the cycle} 1540 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 240 0 0 {name=MFB2 w=4u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 270 0 0 {name=p61 lab=gn}
C {lab_pin.sym} 1980 240 0 0 {name=p62 lab=pre_n}
C {lab_pin.sym} 2020 210 0 0 {name=p63 lab=out}
C {lab_pin.sym} 2020 240 0 0 {name=p64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M1 w=184u l=1.08u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 450 0 0 {name=p65 lab=cl}
C {lab_pin.sym} -20 480 0 0 {name=p66 lab=gp}
C {lab_pin.sym} 20 510 0 0 {name=p67 lab=tail}
C {lab_pin.sym} 20 480 0 0 {name=p68 lab=vss}
T {weak inversion at 10 uA, 199 um2 for the offset sigma} -60 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=M2 w=184u l=1.08u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 420 450 0 0 {name=p69 lab=cr}
C {lab_pin.sym} 380 480 0 0 {name=p70 lab=gn}
C {lab_pin.sym} 420 510 0 0 {name=p71 lab=tail}
C {lab_pin.sym} 420 480 0 0 {name=p72 lab=vss}
T {matched to M1} 340 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MCL w=40u l=0.45u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 820 450 0 0 {name=p73 lab=dl}
C {lab_pin.sym} 780 480 0 0 {name=p74 lab=vcasn}
C {lab_pin.sym} 820 510 0 0 {name=p75 lab=cl}
C {lab_pin.sym} 820 480 0 0 {name=p76 lab=vss}
T {wide so its low Vgs leaves the pair 0.2 V or more of Vds} 740 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MCR w=40u l=0.45u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 450 0 0 {name=p77 lab=dr}
C {lab_pin.sym} 1180 480 0 0 {name=p78 lab=vcasn}
C {lab_pin.sym} 1220 510 0 0 {name=p79 lab=cr}
C {lab_pin.sym} 1220 480 0 0 {name=p80 lab=vss}
T {matched to MCL} 1140 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MT w=23u l=9u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1620 450 0 0 {name=p81 lab=tail}
C {lab_pin.sym} 1580 480 0 0 {name=p82 lab=vbn}
C {lab_pin.sym} 1620 510 0 0 {name=p83 lab=vss}
C {lab_pin.sym} 1620 480 0 0 {name=p84 lab=vss}
T {46 trim units of current, 20 uA, shorter L to keep the vbn line light} 1540 525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 480 0 0 {name=RL1 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 2000 450 0 0 {name=p85 lab=vdd}
C {lab_pin.sym} 2000 510 0 0 {name=p86 lab=tapl}
T {unit of R/16, 3.4 kohm, so the tap ratio is set by matching alone} 1940 525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RL2 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=p87 lab=tapl}
C {lab_pin.sym} 0 750 0 0 {name=p88 lab=l_2}
C {sg13g2_pr/rppd.sym} 400 720 0 0 {name=RL3 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 400 690 0 0 {name=p89 lab=l_2}
C {lab_pin.sym} 400 750 0 0 {name=p90 lab=l_3}
C {sg13g2_pr/rppd.sym} 800 720 0 0 {name=RL4 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 800 690 0 0 {name=p91 lab=l_3}
C {lab_pin.sym} 800 750 0 0 {name=p92 lab=l_4}
C {sg13g2_pr/rppd.sym} 1200 720 0 0 {name=RL5 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1200 690 0 0 {name=p93 lab=l_4}
C {lab_pin.sym} 1200 750 0 0 {name=p94 lab=l_5}
C {sg13g2_pr/rppd.sym} 1600 720 0 0 {name=RL6 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1600 690 0 0 {name=p95 lab=l_5}
C {lab_pin.sym} 1600 750 0 0 {name=p96 lab=l_6}
C {sg13g2_pr/rppd.sym} 2000 720 0 0 {name=RL7 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 2000 690 0 0 {name=p97 lab=l_6}
C {lab_pin.sym} 2000 750 0 0 {name=p98 lab=l_7}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RL8 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=p99 lab=l_7}
C {lab_pin.sym} 0 990 0 0 {name=p100 lab=l_8}
C {sg13g2_pr/rppd.sym} 400 960 0 0 {name=RL9 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 400 930 0 0 {name=p101 lab=l_8}
C {lab_pin.sym} 400 990 0 0 {name=p102 lab=l_9}
C {sg13g2_pr/rppd.sym} 800 960 0 0 {name=RL10 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 800 930 0 0 {name=p103 lab=l_9}
C {lab_pin.sym} 800 990 0 0 {name=p104 lab=l_10}
C {sg13g2_pr/rppd.sym} 1200 960 0 0 {name=RL11 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1200 930 0 0 {name=p105 lab=l_10}
C {lab_pin.sym} 1200 990 0 0 {name=p106 lab=l_11}
C {sg13g2_pr/rppd.sym} 1600 960 0 0 {name=RL12 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1600 930 0 0 {name=p107 lab=l_11}
C {lab_pin.sym} 1600 990 0 0 {name=p108 lab=l_12}
C {sg13g2_pr/rppd.sym} 2000 960 0 0 {name=RL13 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 2000 930 0 0 {name=p109 lab=l_12}
C {lab_pin.sym} 2000 990 0 0 {name=p110 lab=l_13}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RL14 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=p111 lab=l_13}
C {lab_pin.sym} 0 1230 0 0 {name=p112 lab=l_14}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RL15 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=p113 lab=l_14}
C {lab_pin.sym} 400 1230 0 0 {name=p114 lab=l_15}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RL16 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=p115 lab=l_15}
C {lab_pin.sym} 800 1230 0 0 {name=p116 lab=dl}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RR1 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=p117 lab=vdd}
C {lab_pin.sym} 1200 1230 0 0 {name=p118 lab=tapr}
T {unit of R/16, 3.4 kohm, so the tap ratio is set by matching alone} 1140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RR2 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=p119 lab=tapr}
C {lab_pin.sym} 1600 1230 0 0 {name=p120 lab=r_2}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RR3 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=p121 lab=r_2}
C {lab_pin.sym} 2000 1230 0 0 {name=p122 lab=r_3}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RR4 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=p123 lab=r_3}
C {lab_pin.sym} 0 1470 0 0 {name=p124 lab=r_4}
C {sg13g2_pr/rppd.sym} 400 1440 0 0 {name=RR5 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 400 1410 0 0 {name=p125 lab=r_4}
C {lab_pin.sym} 400 1470 0 0 {name=p126 lab=r_5}
C {sg13g2_pr/rppd.sym} 800 1440 0 0 {name=RR6 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 800 1410 0 0 {name=p127 lab=r_5}
C {lab_pin.sym} 800 1470 0 0 {name=p128 lab=r_6}
C {sg13g2_pr/rppd.sym} 1200 1440 0 0 {name=RR7 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1200 1410 0 0 {name=p129 lab=r_6}
C {lab_pin.sym} 1200 1470 0 0 {name=p130 lab=r_7}
C {sg13g2_pr/rppd.sym} 1600 1440 0 0 {name=RR8 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1600 1410 0 0 {name=p131 lab=r_7}
C {lab_pin.sym} 1600 1470 0 0 {name=p132 lab=r_8}
C {sg13g2_pr/rppd.sym} 2000 1440 0 0 {name=RR9 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 2000 1410 0 0 {name=p133 lab=r_8}
C {lab_pin.sym} 2000 1470 0 0 {name=p134 lab=r_9}
C {sg13g2_pr/rppd.sym} 0 1680 0 0 {name=RR10 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 0 1650 0 0 {name=p135 lab=r_9}
C {lab_pin.sym} 0 1710 0 0 {name=p136 lab=r_10}
C {sg13g2_pr/rppd.sym} 400 1680 0 0 {name=RR11 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 400 1650 0 0 {name=p137 lab=r_10}
C {lab_pin.sym} 400 1710 0 0 {name=p138 lab=r_11}
C {sg13g2_pr/rppd.sym} 800 1680 0 0 {name=RR12 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 800 1650 0 0 {name=p139 lab=r_11}
C {lab_pin.sym} 800 1710 0 0 {name=p140 lab=r_12}
C {sg13g2_pr/rppd.sym} 1200 1680 0 0 {name=RR13 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1200 1650 0 0 {name=p141 lab=r_12}
C {lab_pin.sym} 1200 1710 0 0 {name=p142 lab=r_13}
C {sg13g2_pr/rppd.sym} 1600 1680 0 0 {name=RR14 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1600 1650 0 0 {name=p143 lab=r_13}
C {lab_pin.sym} 1600 1710 0 0 {name=p144 lab=r_14}
C {sg13g2_pr/rppd.sym} 2000 1680 0 0 {name=RR15 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 2000 1650 0 0 {name=p145 lab=r_14}
C {lab_pin.sym} 2000 1710 0 0 {name=p146 lab=r_15}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=RR16 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 0 1890 0 0 {name=p147 lab=r_15}
C {lab_pin.sym} 0 1950 0 0 {name=p148 lab=dr}
