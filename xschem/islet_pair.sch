v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_pair, input switches, pair and tapped loads} 0 -760 0 0 0.6 0.6 {}
T {input switches and preset feedback} 200 -640 0 0 0.4 0.4 {}
T {cascoded pair and rppd loads} 1700 -640 0 0 0.4 0.4 {}
T {The preset closes the follower for one cycle instead of forcing out and the
output stage gate, because a gate level set from a replica leaves the output
stage's own offset, several mV at its gate, in every decision.} 620 -500 0 0 0.2 0.2 {}
T {same as the inp switch} 610 -320 0 0 0.2 0.2 {}
T {same as the gp shunt} 610 -160 0 0 0.2 0.2 {}
T {opens during the preset} 610 0 0 0 0.2 0.2 {}
T {settles out to vref plus
the offset within the cycle} 1210 -160 0 0 0.2 0.2 {}
T {about 0.5 kohm with the PMOS,
small beside the noise budget} 610 195 0 0 0.2 0.2 {}
T {settles the gates within
the 8-cycle wait} 610 360 0 0 0.2 0.2 {}
T {unit of R/16, 3.4 kohm,
so the tap ratio is set
by matching alone} 1935 -450 0 0 0.2 0.2 {}
T {RL2 to RL16 and RR2 to
RR16 in series, one
unit each} 1935 -250 0 0 0.2 0.2 {}
T {wide, so its low Vgs
leaves the pair 0.2 V
or more of Vds} 1905 90 0 0 0.2 0.2 {}
T {matched to MCL} 2320 115 0 0 0.2 0.2 {}
T {weak inversion at 10 uA,
199 um2 for the
offset sigma} 1905 270 0 0 0.2 0.2 {}
T {matched to M1} 2290 295 0 0 0.2 0.2 {}
T {46 trim units, 20 uA,
shorter L keeps the
vbn line light} 2090 460 0 0 0.2 0.2 {}
N 200 -370 520 -370 {lab=inn}
N 320 -330 320 -370 {lab=inn}
N 520 -330 520 -370 {lab=inn}
N 320 -300 330 -300 {lab=vss}
N 330 -300 330 -245 {lab=vss}
N 520 -300 530 -300 {lab=vdd}
N 530 -300 530 -245 {lab=vdd}
N 320 -270 320 -170 {lab=gn}
N 520 -270 520 -170 {lab=gn}
N 320 -220 520 -220 {lab=gn}
N 520 -220 1120 -220 {lab=gn}
N 320 -140 330 -140 {lab=vss}
N 330 -140 330 -85 {lab=vss}
N 520 -140 530 -140 {lab=vdd}
N 530 -140 530 -85 {lab=vdd}
N 320 -110 320 -10 {lab=gnref}
N 520 -110 520 -10 {lab=gnref}
N 320 -60 520 -60 {lab=gnref}
N 320 20 330 20 {lab=vss}
N 330 20 330 75 {lab=vss}
N 520 20 530 20 {lab=vdd}
N 530 20 530 75 {lab=vdd}
N 320 50 320 100 {lab=vref}
N 520 50 520 100 {lab=vref}
N 320 100 520 100 {lab=vref}
N 920 -170 920 -220 {lab=gn}
N 1120 -170 1120 -220 {lab=gn}
N 920 -140 930 -140 {lab=vss}
N 930 -140 930 -85 {lab=vss}
N 1120 -140 1130 -140 {lab=vdd}
N 1130 -140 1130 -85 {lab=vdd}
N 920 -110 920 -60 {lab=out}
N 1120 -110 1120 -60 {lab=out}
N 920 -60 1200 -60 {lab=out}
N 200 150 520 150 {lab=inp}
N 320 190 320 150 {lab=inp}
N 520 190 520 150 {lab=inp}
N 320 220 330 220 {lab=vss}
N 330 220 330 275 {lab=vss}
N 520 220 530 220 {lab=vdd}
N 530 220 530 275 {lab=vdd}
N 320 250 320 350 {lab=gp}
N 520 250 520 350 {lab=gp}
N 320 300 520 300 {lab=gp}
N 520 300 1780 300 {lab=gp}
N 320 380 330 380 {lab=vss}
N 330 380 330 435 {lab=vss}
N 520 380 530 380 {lab=vdd}
N 530 380 530 435 {lab=vdd}
N 320 410 320 460 {lab=vref}
N 520 410 520 460 {lab=vref}
N 320 460 520 460 {lab=vref}
N 1700 -520 2180 -520 {lab=vdd}
N 1820 -450 1820 -520 {lab=vdd}
N 1820 -390 1820 -360 {lab=tapl}
N 1820 -360 1640 -360 {lab=tapl}
N 2180 -450 2180 -520 {lab=vdd}
N 2180 -390 2180 -360 {lab=tapr}
N 2180 -360 2360 -360 {lab=tapr}
N 1820 90 1820 -60 {lab=dl}
N 1820 -60 1640 -60 {lab=dl}
N 2180 90 2180 -60 {lab=dr}
N 2180 -60 2360 -60 {lab=dr}
N 1820 120 1830 120 {lab=vss}
N 1830 120 1830 175 {lab=vss}
N 1820 150 1820 270 {lab=cl}
N 1820 300 1830 300 {lab=vss}
N 1830 300 1830 355 {lab=vss}
N 1820 330 1820 370 {lab=tail}
N 2180 120 2170 120 {lab=vss}
N 2170 120 2170 175 {lab=vss}
N 2180 150 2180 270 {lab=cr}
N 2180 300 2170 300 {lab=vss}
N 2170 300 2170 355 {lab=vss}
N 2180 330 2180 370 {lab=tail}
N 1820 370 2180 370 {lab=tail}
N 2000 450 2000 370 {lab=tail}
N 2000 510 2000 600 {lab=vss}
N 2000 480 2010 480 {lab=vss}
N 2010 480 2010 600 {lab=vss}
N 1700 600 2010 600 {lab=vss}
C {ipin.sym} 200 150 0 0 {name=p1 lab=inp}
C {ipin.sym} 200 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 -200 0 1 {name=p3 lab=vref}
C {ipin.sym} 0 -160 0 0 {name=p4 lab=cal}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=cal_n}
C {ipin.sym} 0 -80 0 0 {name=p6 lab=pre}
C {ipin.sym} 0 -40 0 0 {name=p7 lab=pre_n}
C {iopin.sym} 1200 -60 0 0 {name=p8 lab=out}
C {ipin.sym} 0 0 0 0 {name=p9 lab=vbn}
C {ipin.sym} 0 40 0 0 {name=p10 lab=vcasn}
C {iopin.sym} 1640 -60 0 1 {name=p11 lab=dl}
C {iopin.sym} 2360 -60 0 0 {name=p12 lab=dr}
C {iopin.sym} 1640 -360 0 1 {name=p13 lab=tapl}
C {iopin.sym} 2360 -360 0 0 {name=p14 lab=tapr}
C {iopin.sym} 1700 -520 0 1 {name=p15 lab=vdd}
C {iopin.sym} 1700 600 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 220 0 0 {name=MSP1 w=10u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 280 220 0 0 {name=l1 lab=cal_n}
C {lab_pin.sym} 330 275 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 220 2 1 {name=MSP2 w=20u l=0.45u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 480 220 0 0 {name=l3 lab=cal}
C {lab_pin.sym} 530 275 0 1 {name=l4 lab=vdd}
C {lab_wire.sym} 1000 300 0 0 {name=l5 lab=gp}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MSN1 w=10u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 280 -300 0 0 {name=l11 lab=cal_n}
C {lab_pin.sym} 330 -245 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 2 1 {name=MSN2 w=20u l=0.45u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 480 -300 0 0 {name=l13 lab=cal}
C {lab_pin.sym} 530 -245 0 1 {name=l14 lab=vdd}
C {lab_wire.sym} 760 -220 0 0 {name=l15 lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 380 0 0 {name=MRP1 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 280 380 0 0 {name=l6 lab=cal}
C {lab_pin.sym} 330 435 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 380 2 1 {name=MRP2 w=4u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 480 380 0 0 {name=l8 lab=cal_n}
C {lab_pin.sym} 530 435 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 460 0 0 {name=l10 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -140 0 0 {name=MRN1 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 280 -140 0 0 {name=l16 lab=cal}
C {lab_pin.sym} 330 -85 0 1 {name=l17 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -140 2 1 {name=MRN2 w=4u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 480 -140 0 0 {name=l18 lab=cal_n}
C {lab_pin.sym} 530 -85 0 1 {name=l19 lab=vdd}
C {lab_wire.sym} 440 -60 0 0 {name=l20 lab=gnref}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 20 0 0 {name=MRN3 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 280 20 0 0 {name=l21 lab=pre_n}
C {lab_pin.sym} 330 75 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 20 2 1 {name=MRN4 w=4u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 480 20 0 0 {name=l23 lab=pre}
C {lab_pin.sym} 530 75 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l25 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -140 0 0 {name=MFB1 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 880 -140 0 0 {name=l26 lab=pre}
C {lab_pin.sym} 930 -85 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -140 2 1 {name=MFB2 w=4u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1080 -140 0 0 {name=l28 lab=pre_n}
C {lab_pin.sym} 1130 -85 0 1 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=M1 w=184u l=1.08u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1830 355 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 1 {name=M2 w=184u l=1.08u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2220 300 0 1 {name=l31 lab=gn}
C {lab_pin.sym} 2170 355 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 120 0 0 {name=MCL w=40u l=0.45u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1780 120 0 0 {name=l33 lab=vcasn}
C {lab_pin.sym} 1830 175 0 1 {name=l34 lab=vss}
C {lab_wire.sym} 1820 210 1 0 {name=l35 lab=cl}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 120 0 1 {name=MCR w=40u l=0.45u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2220 120 0 1 {name=l36 lab=vcasn}
C {lab_pin.sym} 2170 175 0 0 {name=l37 lab=vss}
C {lab_wire.sym} 2180 210 1 0 {name=l38 lab=cr}
C {lab_wire.sym} 1900 370 0 0 {name=l39 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 480 0 0 {name=MT w=23u l=9u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1960 480 0 0 {name=l40 lab=vbn}
C {sg13g2_pr/rppd.sym} 1820 -420 0 0 {name=RL1 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 -220 0 0 {name=RL[2:16] w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1820 -250 0 0 {name=l41 lab=tapl,l_2,l_3,l_4,l_5,l_6,l_7,l_8,l_9,l_10,l_11,l_12,l_13,l_14,l_15}
C {lab_pin.sym} 1820 -190 0 0 {name=l42 lab=l_2,l_3,l_4,l_5,l_6,l_7,l_8,l_9,l_10,l_11,l_12,l_13,l_14,l_15,dl}
C {sg13g2_pr/rppd.sym} 2180 -420 0 1 {name=RR1 w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {sg13g2_pr/rppd.sym} 2180 -220 0 1 {name=RR[2:16] w=2u l=26u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 2180 -250 0 1 {name=l43 lab=tapr,r_2,r_3,r_4,r_5,r_6,r_7,r_8,r_9,r_10,r_11,r_12,r_13,r_14,r_15}
C {lab_pin.sym} 2180 -190 0 1 {name=l44 lab=r_2,r_3,r_4,r_5,r_6,r_7,r_8,r_9,r_10,r_11,r_12,r_13,r_14,r_15,dr}
