v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_trim, binary-weighted trim sinks} 0 -860 0 0 0.6 0.6 {}
T {Each unit sink is an instance of its own, so that it draws its own mismatch. Bits 0 to 3 feed the tap bus
with 1, 2, 4 and 8 units and bits 4 to 6 the drain bus with 1, 2 and 4 units, for weights of 1 to 64 LSB.
MK0 to MKH are off in operation. They hold each cascode node within a threshold of vcasn in power-down and while the
long units' channels fill on wake, which the kit's quasi-static model otherwise draws in part from the cascode node.} 400 -740 0 0 0.25 0.25 {}
T {bit 0, 1 unit to the taps} 380 -600 0 0 0.25 0.25 {}
T {bit 1, 2 units to the taps} 820 -600 0 0 0.25 0.25 {}
T {bit 2, 4 units to the taps} 1260 -600 0 0 0.25 0.25 {}
T {bit 3, 8 units to the taps} 1700 -600 0 0 0.25 0.25 {}
T {bit 4, 1 unit to the drains} 2140 -600 0 0 0.25 0.25 {}
T {bit 5, 2 units to the drains} 2580 -600 0 0 0.25 0.25 {}
T {bit 6, 4 units to the drains} 3020 -600 0 0 0.25 0.25 {}
T {half unit, on in the search,
opposite the trim} 3460 -620 0 0 0.25 0.25 {}
T {sign steering, sign high
sinks from the right side} 3880 -620 0 0 0.25 0.25 {}
T {on with 3 V of gate
drive, 3 kohm at most} 280 -455 0 0 0.2 0.2 {}
T {cascode, holds the unit Vds
fixed whichever way it is
steered} 500 -125 0 0 0.2 0.2 {}
T {72 um2 at gm/Id near 5
for 0.3 % sigma, 0.43 uA} 500 80 0 0 0.2 0.2 {}
T {half unit, 10 % is enough} 3580 80 0 0 0.2 0.2 {}
T {off in operation, passes
the wake charge to vcasn} 620 -25 0 0 0.2 0.2 {}
T {carries up to 7 units} 4460 -170 0 0 0.2 0.2 {}
T {carries up to 15 units} 4860 -170 0 0 0.2 0.2 {}
N 200 240 3510 240 {lab=vss}
N 420 -520 4920 -520 {lab=tapbus}
N 2180 -470 4520 -470 {lab=drainbus}
N 3500 -420 4120 -420 {lab=halfbus}
N 420 -330 420 -520 {lab=tapbus}
N 420 -300 430 -300 {lab=vdd}
N 430 -300 430 -245 {lab=vdd}
N 420 -270 420 -130 {lab=s0}
N 420 -220 620 -220 {lab=s0}
N 620 -270 620 -220 {lab=s0}
N 620 -300 630 -300 {lab=vdd}
N 630 -300 630 -245 {lab=vdd}
N 620 -330 620 -380 {lab=vdd}
N 420 -100 430 -100 {lab=vss}
N 430 -100 430 240 {lab=vss}
N 420 -70 420 70 {lab=c0}
N 420 100 430 100 {lab=vss}
N 420 130 420 240 {lab=vss}
N 860 -330 860 -520 {lab=tapbus}
N 860 -300 870 -300 {lab=vdd}
N 870 -300 870 -245 {lab=vdd}
N 860 -270 860 -130 {lab=s1}
N 860 -220 1060 -220 {lab=s1}
N 1060 -270 1060 -220 {lab=s1}
N 1060 -300 1070 -300 {lab=vdd}
N 1070 -300 1070 -245 {lab=vdd}
N 1060 -330 1060 -380 {lab=vdd}
N 860 -100 870 -100 {lab=vss}
N 870 -100 870 240 {lab=vss}
N 860 -70 860 70 {lab=c1}
N 860 100 870 100 {lab=vss}
N 860 130 860 240 {lab=vss}
N 1300 -330 1300 -520 {lab=tapbus}
N 1300 -300 1310 -300 {lab=vdd}
N 1310 -300 1310 -245 {lab=vdd}
N 1300 -270 1300 -130 {lab=s2}
N 1300 -220 1500 -220 {lab=s2}
N 1500 -270 1500 -220 {lab=s2}
N 1500 -300 1510 -300 {lab=vdd}
N 1510 -300 1510 -245 {lab=vdd}
N 1500 -330 1500 -380 {lab=vdd}
N 1300 -100 1310 -100 {lab=vss}
N 1310 -100 1310 240 {lab=vss}
N 1300 -70 1300 70 {lab=c2}
N 1300 100 1310 100 {lab=vss}
N 1300 130 1300 240 {lab=vss}
N 1740 -330 1740 -520 {lab=tapbus}
N 1740 -300 1750 -300 {lab=vdd}
N 1750 -300 1750 -245 {lab=vdd}
N 1740 -270 1740 -130 {lab=s3}
N 1740 -220 1940 -220 {lab=s3}
N 1940 -270 1940 -220 {lab=s3}
N 1940 -300 1950 -300 {lab=vdd}
N 1950 -300 1950 -245 {lab=vdd}
N 1940 -330 1940 -380 {lab=vdd}
N 1740 -100 1750 -100 {lab=vss}
N 1750 -100 1750 240 {lab=vss}
N 1740 -70 1740 70 {lab=c3}
N 1740 100 1750 100 {lab=vss}
N 1740 130 1740 240 {lab=vss}
N 2180 -330 2180 -470 {lab=drainbus}
N 2180 -300 2190 -300 {lab=vdd}
N 2190 -300 2190 -245 {lab=vdd}
N 2180 -270 2180 -130 {lab=s4}
N 2180 -220 2380 -220 {lab=s4}
N 2380 -270 2380 -220 {lab=s4}
N 2380 -300 2390 -300 {lab=vdd}
N 2390 -300 2390 -245 {lab=vdd}
N 2380 -330 2380 -380 {lab=vdd}
N 2180 -100 2190 -100 {lab=vss}
N 2190 -100 2190 240 {lab=vss}
N 2180 -70 2180 70 {lab=c4}
N 2180 100 2190 100 {lab=vss}
N 2180 130 2180 240 {lab=vss}
N 2620 -330 2620 -470 {lab=drainbus}
N 2620 -300 2630 -300 {lab=vdd}
N 2630 -300 2630 -245 {lab=vdd}
N 2620 -270 2620 -130 {lab=s5}
N 2620 -220 2820 -220 {lab=s5}
N 2820 -270 2820 -220 {lab=s5}
N 2820 -300 2830 -300 {lab=vdd}
N 2830 -300 2830 -245 {lab=vdd}
N 2820 -330 2820 -380 {lab=vdd}
N 2620 -100 2630 -100 {lab=vss}
N 2630 -100 2630 240 {lab=vss}
N 2620 -70 2620 70 {lab=c5}
N 2620 100 2630 100 {lab=vss}
N 2620 130 2620 240 {lab=vss}
N 3060 -330 3060 -470 {lab=drainbus}
N 3060 -300 3070 -300 {lab=vdd}
N 3070 -300 3070 -245 {lab=vdd}
N 3060 -270 3060 -130 {lab=s6}
N 3060 -220 3260 -220 {lab=s6}
N 3260 -270 3260 -220 {lab=s6}
N 3260 -300 3270 -300 {lab=vdd}
N 3270 -300 3270 -245 {lab=vdd}
N 3260 -330 3260 -380 {lab=vdd}
N 3060 -100 3070 -100 {lab=vss}
N 3070 -100 3070 240 {lab=vss}
N 3060 -70 3060 70 {lab=c6}
N 3060 100 3070 100 {lab=vss}
N 3060 130 3060 240 {lab=vss}
N 3500 -330 3500 -420 {lab=halfbus}
N 3500 -300 3510 -300 {lab=vdd}
N 3510 -300 3510 -245 {lab=vdd}
N 3500 -270 3500 -130 {lab=sh}
N 3500 -220 3700 -220 {lab=sh}
N 3700 -270 3700 -220 {lab=sh}
N 3700 -300 3710 -300 {lab=vdd}
N 3710 -300 3710 -245 {lab=vdd}
N 3700 -330 3700 -380 {lab=vdd}
N 3500 -100 3510 -100 {lab=vss}
N 3510 -100 3510 240 {lab=vss}
N 3500 -70 3500 70 {lab=ch}
N 3500 100 3510 100 {lab=vss}
N 3500 130 3500 240 {lab=vss}
N 3920 -330 3920 -420 {lab=halfbus}
N 3920 -300 3930 -300 {lab=vdd}
N 3930 -300 3930 -245 {lab=vdd}
N 3920 -270 3920 -200 {lab=tapl}
N 4120 -330 4120 -420 {lab=halfbus}
N 4120 -300 4130 -300 {lab=vdd}
N 4130 -300 4130 -245 {lab=vdd}
N 4120 -270 4120 -200 {lab=tapr}
N 4320 -330 4320 -470 {lab=drainbus}
N 4320 -300 4330 -300 {lab=vdd}
N 4330 -300 4330 -245 {lab=vdd}
N 4320 -270 4320 -200 {lab=dl}
N 4520 -330 4520 -470 {lab=drainbus}
N 4520 -300 4530 -300 {lab=vdd}
N 4530 -300 4530 -245 {lab=vdd}
N 4520 -270 4520 -200 {lab=dr}
N 4720 -330 4720 -520 {lab=tapbus}
N 4720 -300 4730 -300 {lab=vdd}
N 4730 -300 4730 -245 {lab=vdd}
N 4720 -270 4720 -200 {lab=tapl}
N 4920 -330 4920 -520 {lab=tapbus}
N 4920 -300 4930 -300 {lab=vdd}
N 4930 -300 4930 -245 {lab=vdd}
N 4920 -270 4920 -200 {lab=tapr}
C {ipin.sym} 0 -640 0 0 {name=p1 lab=sign}
C {ipin.sym} 0 -600 0 0 {name=p2 lab=sign_n}
C {ipin.sym} 0 -560 0 0 {name=p3 lab=b0}
C {ipin.sym} 0 -520 0 0 {name=p4 lab=b0_n}
C {ipin.sym} 0 -480 0 0 {name=p5 lab=b1}
C {ipin.sym} 0 -440 0 0 {name=p6 lab=b1_n}
C {ipin.sym} 0 -400 0 0 {name=p7 lab=b2}
C {ipin.sym} 0 -360 0 0 {name=p8 lab=b2_n}
C {ipin.sym} 0 -320 0 0 {name=p9 lab=b3}
C {ipin.sym} 0 -280 0 0 {name=p10 lab=b3_n}
C {ipin.sym} 0 -240 0 0 {name=p11 lab=b4}
C {ipin.sym} 0 -200 0 0 {name=p12 lab=b4_n}
C {ipin.sym} 0 -160 0 0 {name=p13 lab=b5}
C {ipin.sym} 0 -120 0 0 {name=p14 lab=b5_n}
C {ipin.sym} 0 -80 0 0 {name=p15 lab=b6}
C {ipin.sym} 0 -40 0 0 {name=p16 lab=b6_n}
C {ipin.sym} 0 0 0 0 {name=p17 lab=half}
C {ipin.sym} 0 40 0 0 {name=p18 lab=half_n}
C {ipin.sym} 0 80 0 0 {name=p19 lab=vbn}
C {ipin.sym} 0 120 0 0 {name=p20 lab=vcasn}
C {iopin.sym} 4720 -200 0 0 {name=p21 lab=tapl}
C {iopin.sym} 4920 -200 0 0 {name=p22 lab=tapr}
C {iopin.sym} 4320 -200 0 0 {name=p23 lab=dl}
C {iopin.sym} 4520 -200 0 0 {name=p24 lab=dr}
C {iopin.sym} 0 200 0 1 {name=p25 lab=vdd}
C {iopin.sym} 200 240 0 1 {name=p26 lab=vss}
C {lab_wire.sym} 600 -520 0 0 {name=l1 lab=tapbus}
C {lab_wire.sym} 2420 -470 0 0 {name=l2 lab=drainbus}
C {lab_wire.sym} 3800 -420 0 0 {name=l3 lab=halfbus}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MU0_1 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 100 0 0 {name=l4 lab=vbn}
C {lab_wire.sym} 420 0 1 0 {name=l5 lab=c0}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MC0 w=2u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=vcasn}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 2 1 {name=MON0 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 -300 0 0 {name=l7 lab=b0_n}
C {lab_pin.sym} 430 -245 0 1 {name=l8 lab=vdd}
C {lab_wire.sym} 520 -220 0 0 {name=l9 lab=s0}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 2 1 {name=MOFF0 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=b0}
C {lab_pin.sym} 630 -245 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 -380 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=MU1_[1:2] w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 100 0 0 {name=l13 lab=vbn}
C {lab_wire.sym} 860 0 1 0 {name=l14 lab=c1}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -100 0 0 {name=MC1 w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 -100 0 0 {name=l15 lab=vcasn}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -300 2 1 {name=MON1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 -300 0 0 {name=l16 lab=b1_n}
C {lab_pin.sym} 870 -245 0 1 {name=l17 lab=vdd}
C {lab_wire.sym} 960 -220 0 0 {name=l18 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -300 2 1 {name=MOFF1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1020 -300 0 0 {name=l19 lab=b1}
C {lab_pin.sym} 1070 -245 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1060 -380 0 1 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 100 0 0 {name=MU2_[1:4] w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1260 100 0 0 {name=l22 lab=vbn}
C {lab_wire.sym} 1300 0 1 0 {name=l23 lab=c2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -100 0 0 {name=MC2 w=8u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1260 -100 0 0 {name=l24 lab=vcasn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -300 2 1 {name=MON2 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1260 -300 0 0 {name=l25 lab=b2_n}
C {lab_pin.sym} 1310 -245 0 1 {name=l26 lab=vdd}
C {lab_wire.sym} 1400 -220 0 0 {name=l27 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -300 2 1 {name=MOFF2 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1460 -300 0 0 {name=l28 lab=b2}
C {lab_pin.sym} 1510 -245 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1500 -380 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 100 0 0 {name=MU3_[1:8] w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1700 100 0 0 {name=l31 lab=vbn}
C {lab_wire.sym} 1740 0 1 0 {name=l32 lab=c3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -100 0 0 {name=MC3 w=16u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1700 -100 0 0 {name=l33 lab=vcasn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -300 2 1 {name=MON3 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1700 -300 0 0 {name=l34 lab=b3_n}
C {lab_pin.sym} 1750 -245 0 1 {name=l35 lab=vdd}
C {lab_wire.sym} 1840 -220 0 0 {name=l36 lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -300 2 1 {name=MOFF3 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1900 -300 0 0 {name=l37 lab=b3}
C {lab_pin.sym} 1950 -245 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1940 -380 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 100 0 0 {name=MU4_1 w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2140 100 0 0 {name=l40 lab=vbn}
C {lab_wire.sym} 2180 0 1 0 {name=l41 lab=c4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 -100 0 0 {name=MC4 w=2u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2140 -100 0 0 {name=l42 lab=vcasn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -300 2 1 {name=MON4 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2140 -300 0 0 {name=l43 lab=b4_n}
C {lab_pin.sym} 2190 -245 0 1 {name=l44 lab=vdd}
C {lab_wire.sym} 2280 -220 0 0 {name=l45 lab=s4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -300 2 1 {name=MOFF4 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2340 -300 0 0 {name=l46 lab=b4}
C {lab_pin.sym} 2390 -245 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2380 -380 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MU5_[1:2] w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2580 100 0 0 {name=l49 lab=vbn}
C {lab_wire.sym} 2620 0 1 0 {name=l50 lab=c5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -100 0 0 {name=MC5 w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2580 -100 0 0 {name=l51 lab=vcasn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 2 1 {name=MON5 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2580 -300 0 0 {name=l52 lab=b5_n}
C {lab_pin.sym} 2630 -245 0 1 {name=l53 lab=vdd}
C {lab_wire.sym} 2720 -220 0 0 {name=l54 lab=s5}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -300 2 1 {name=MOFF5 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2780 -300 0 0 {name=l55 lab=b5}
C {lab_pin.sym} 2830 -245 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 2820 -380 0 1 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 100 0 0 {name=MU6_[1:4] w=2u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3020 100 0 0 {name=l58 lab=vbn}
C {lab_wire.sym} 3060 0 1 0 {name=l59 lab=c6}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 -100 0 0 {name=MC6 w=8u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3020 -100 0 0 {name=l60 lab=vcasn}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -300 2 1 {name=MON6 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3020 -300 0 0 {name=l61 lab=b6_n}
C {lab_pin.sym} 3070 -245 0 1 {name=l62 lab=vdd}
C {lab_wire.sym} 3160 -220 0 0 {name=l63 lab=s6}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -300 2 1 {name=MOFF6 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3220 -300 0 0 {name=l64 lab=b6}
C {lab_pin.sym} 3270 -245 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 3260 -380 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -300 0 0 {name=MTR w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4880 -300 0 0 {name=l67 lab=sign_n}
C {lab_pin.sym} 4930 -245 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -300 0 0 {name=MTL w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4680 -300 0 0 {name=l69 lab=sign}
C {lab_pin.sym} 4730 -245 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -300 0 0 {name=MDR w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4480 -300 0 0 {name=l71 lab=sign_n}
C {lab_pin.sym} 4530 -245 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -300 0 0 {name=MDL w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4280 -300 0 0 {name=l73 lab=sign}
C {lab_pin.sym} 4330 -245 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 100 0 0 {name=MUH w=1u l=36u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3460 100 0 0 {name=l75 lab=vbn}
C {lab_wire.sym} 3500 0 1 0 {name=l76 lab=ch}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -100 0 0 {name=MCH w=1u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3460 -100 0 0 {name=l77 lab=vcasn}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -300 2 1 {name=MHON w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3460 -300 0 0 {name=l78 lab=half_n}
C {lab_pin.sym} 3510 -245 0 1 {name=l79 lab=vdd}
C {lab_wire.sym} 3600 -220 0 0 {name=l80 lab=sh}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 -300 2 1 {name=MHOFF w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3660 -300 0 0 {name=l81 lab=half}
C {lab_pin.sym} 3710 -245 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 3700 -380 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -300 0 0 {name=MHL w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3880 -300 0 0 {name=l84 lab=sign_n}
C {lab_pin.sym} 3930 -245 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 3920 -200 0 1 {name=l86 lab=tapl}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -300 0 0 {name=MHR w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4080 -300 0 0 {name=l87 lab=sign}
C {lab_pin.sym} 4130 -245 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 4120 -200 0 1 {name=l89 lab=tapr}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 0 {name=MK0 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 520 0 0 0 {name=l200 lab=c0}
C {lab_pin.sym} 560 -30 0 1 {name=l201 lab=c0}
C {lab_pin.sym} 560 30 0 1 {name=l202 lab=vcasn}
C {lab_pin.sym} 560 0 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MK1 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 960 0 0 0 {name=l204 lab=c1}
C {lab_pin.sym} 1000 -30 0 1 {name=l205 lab=c1}
C {lab_pin.sym} 1000 30 0 1 {name=l206 lab=vcasn}
C {lab_pin.sym} 1000 0 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 0 0 0 {name=MK2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1400 0 0 0 {name=l208 lab=c2}
C {lab_pin.sym} 1440 -30 0 1 {name=l209 lab=c2}
C {lab_pin.sym} 1440 30 0 1 {name=l210 lab=vcasn}
C {lab_pin.sym} 1440 0 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 0 0 0 {name=MK3 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1840 0 0 0 {name=l212 lab=c3}
C {lab_pin.sym} 1880 -30 0 1 {name=l213 lab=c3}
C {lab_pin.sym} 1880 30 0 1 {name=l214 lab=vcasn}
C {lab_pin.sym} 1880 0 0 1 {name=l215 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MK4 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2280 0 0 0 {name=l216 lab=c4}
C {lab_pin.sym} 2320 -30 0 1 {name=l217 lab=c4}
C {lab_pin.sym} 2320 30 0 1 {name=l218 lab=vcasn}
C {lab_pin.sym} 2320 0 0 1 {name=l219 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 0 0 0 {name=MK5 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2720 0 0 0 {name=l220 lab=c5}
C {lab_pin.sym} 2760 -30 0 1 {name=l221 lab=c5}
C {lab_pin.sym} 2760 30 0 1 {name=l222 lab=vcasn}
C {lab_pin.sym} 2760 0 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 0 0 0 {name=MK6 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3160 0 0 0 {name=l224 lab=c6}
C {lab_pin.sym} 3200 -30 0 1 {name=l225 lab=c6}
C {lab_pin.sym} 3200 30 0 1 {name=l226 lab=vcasn}
C {lab_pin.sym} 3200 0 0 1 {name=l227 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 0 0 0 {name=MKH w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3600 0 0 0 {name=l228 lab=ch}
C {lab_pin.sym} 3640 -30 0 1 {name=l229 lab=ch}
C {lab_pin.sym} 3640 30 0 1 {name=l230 lab=vcasn}
C {lab_pin.sym} 3640 0 0 1 {name=l231 lab=vss}
