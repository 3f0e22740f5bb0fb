v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_bias, bias cell} -600 -860 0 0 0.6 0.6 {}
T {constant-gm core} -300 -720 0 0 0.35 0.35 {}
T {start-up} 1000 -720 0 0 0.35 0.35 {}
T {vbn follower} 2100 -720 0 0 0.35 0.35 {}
T {vbp line} 3400 -720 0 0 0.35 0.35 {}
T {line current check} 3900 -720 0 0 0.35 0.35 {}
T {cascode gate divider, 0.6 of vdd} 4400 -720 0 0 0.35 0.35 {}
T {ready} 5400 -720 0 0 0.35 0.35 {}
T {flag at the logic level} 6000 -720 0 0 0.35 0.35 {}
T {The pull-up is a long PMOS with its gate at vss, so it works before the
core has any current. MS6 keeps its channel charge off the sense node. The
kit's quasi-static model draws half the charge of a long channel from its
ends as it forms, so every long device here has both ends on held nodes:
MS2 sits on vdd and CP, and the kick is limited by a resistor. Power-down
presets sense high with the kick switched off, so the kick starts as soon
as pd_n rises.} 1000 960 0 0 0.2 0.2 {}
T {MF sources current into the 9 pF line until it matches
the replica MR1, and ML then sinks exactly what MF sources,
so the line settles at core_n.} 2100 960 0 0 0.2 0.2 {}
T {MK1 sources 96 % of the core current against
a copy of the line device, so line_low falls
once the line carries more than that.} 3900 960 0 0 0.2 0.2 {}
T {A tenth of the slow divider's resistance speeds
up the 3 pF line after a power-down and is
switched off when ready rises. MV2 holds vcasn
at vss until sense falls, so the trim cascodes
stay off while the units' long channels fill.} 4400 960 0 0 0.2 0.2 {}
T {Both stages sit on vdd_logic and the first takes
the 3.3 V ready on thick oxide, so bias_ok stays
low while vdd is absent.} 6000 960 0 0 0.2 0.2 {}
T {MP1 and MP2 at
the vbp density} -260 -510 0 0 0.2 0.2 {}
T {tail density, 1.7 uA} -260 290 0 0 0.2 0.2 {}
T {four times MN1} 405 290 0 0 0.2 0.2 {}
T {sets the gm of MN1} 345 440 0 0 0.2 0.2 {}
T {power-down clamp} 600 -510 0 0 0.2 0.2 {}
T {power-down clamp} -195 790 0 0 0.2 0.2 {}
T {96 fF, holds pullup with vdd
while the long channel
forms on a fast ramp} 620 -190 0 0 0.2 0.2 {}
T {0.3 uA, all the start-up
draws while running} 1100 -315 0 0 0.2 0.2 {}
T {cascode} 1100 -130 0 0 0.2 0.2 {}
T {trips at a few % of
the core current} 1100 790 0 0 0.2 0.2 {}
T {15 fF, sense follows
a fast ramp} 1320 -120 0 0 0.2 0.2 {}
T {power-down preset} 1600 -510 0 0 0.2 0.2 {}
T {kick switch} 1880 140 0 0 0.2 0.2 {}
T {780 kohm, a kick of about
2.8 uA, near the core current} 1880 290 0 0 0.2 0.2 {}
T {no kick in power-down} 1880 790 0 0 0.2 0.2 {}
T {half of MP1, 0.86 uA} 2200 -510 0 0 0.2 0.2 {}
T {replica of one
MF finger} 2200 540 0 0 0.2 0.2 {}
T {MN1 density at
half the current} 2200 790 0 0 0.2 0.2 {}
T {power-down clamp} 2600 790 0 0 0.2 0.2 {}
T {four replicas, 3.4 uA} 2900 -215 0 0 0.2 0.2 {}
T {twice MN1 for the
3.4 uA of MF} 2840 690 0 0 0.2 0.2 {}
T {power-down clamp} 3100 790 0 0 0.2 0.2 {}
T {2 uA per square,
as the stage-2 sources} 3440 -250 0 0 0.2 0.2 {}
T {four fingers of MN1, so the
1.6 pF line settles within
0.3 us of a wake} 3500 780 0 0 0.2 0.2 {}
T {power-down clamp} 3700 -510 0 0 0.2 0.2 {}
T {0.96 of MP1} 3940 -250 0 0 0.2 0.2 {}
T {MN1 density
on the line} 4000 790 0 0 0.2 0.2 {}
T {not ready in
power-down} 4200 -510 0 0 0.2 0.2 {}
T {off in power-down} 4500 -510 0 0 0.2 0.2 {}
T {220 kohm a unit,
1.5 uA} 4560 -400 0 0 0.2 0.2 {}
T {22 kohm a unit,
15 uA} 4950 -340 0 0 0.2 0.2 {}
T {clamp until sense falls} 5100 90 0 0 0.2 0.2 {}
N -400 -600 5830 -600 {lab=vdd}
N -400 900 6530 900 {lab=vss}
N 6000 -600 6530 -600 {lab=vdd_logic}
N -20 -530 -20 -600 {lab=vdd}
N -20 -500 -20 -530 {lab=vdd}
N 320 -530 320 -600 {lab=vdd}
N 320 -500 330 -500 {lab=vdd}
N 330 -500 330 -600 {lab=vdd}
N 20 -500 280 -500 {lab=core_p}
N 200 -500 200 -440 {lab=core_p}
N 200 -440 320 -440 {lab=core_p}
N -20 -470 -20 270 {lab=core_n}
N 320 -470 320 270 {lab=core_p}
N -20 330 -20 900 {lab=vss}
N -20 300 -20 330 {lab=vss}
N 20 300 280 300 {lab=core_n}
N 100 300 100 240 {lab=core_n}
N 100 240 -20 240 {lab=core_n}
N 320 330 320 420 {lab=degen}
N 320 480 320 900 {lab=vss}
N 320 300 330 300 {lab=vss}
N 330 300 330 355 {lab=vss}
N 520 -530 520 -600 {lab=vdd}
N 520 -500 530 -500 {lab=vdd}
N 530 -500 530 -600 {lab=vdd}
N 520 -470 520 -400 {lab=core_p}
N 520 -400 320 -400 {lab=core_p}
N -280 770 -280 150 {lab=core_n}
N -280 150 -20 150 {lab=core_n}
N -280 830 -280 900 {lab=vss}
N -280 800 -270 800 {lab=vss}
N -270 800 -270 900 {lab=vss}
N 1020 -600 1020 -330 {lab=vdd}
N 1020 -270 1020 -150 {lab=pullup}
N 900 -270 900 -600 {lab=vdd}
N 900 -210 1020 -210 {lab=pullup}
N 1020 -90 1020 770 {lab=sense}
N 1020 830 1020 900 {lab=vss}
N 1020 -300 1030 -300 {lab=vdd}
N 1020 -120 1030 -120 {lab=vdd}
N 1030 -120 1030 -600 {lab=vdd}
N 1020 800 1030 800 {lab=vss}
N 1030 800 1030 900 {lab=vss}
N 1300 -230 1300 -600 {lab=vdd}
N 1300 -170 1300 0 {lab=sense}
N 1020 0 1300 0 {lab=sense}
N 1300 0 1520 0 {lab=sense}
N 1520 -530 1520 -600 {lab=vdd}
N 1520 -470 1520 0 {lab=sense}
N 1520 -500 1530 -500 {lab=vdd}
N 1530 -500 1530 -600 {lab=vdd}
N 1520 0 1690 0 {lab=sense}
N 1690 0 1690 150 {lab=sense}
N 1690 150 1730 150 {lab=sense}
N 1770 120 1770 60 {lab=core_p}
N 1770 180 1770 270 {lab=kick}
N 1770 330 1770 770 {lab=limit}
N 1770 830 1770 900 {lab=vss}
N 1770 150 1780 150 {lab=vss}
N 1780 150 1780 900 {lab=vss}
N 1770 800 1780 800 {lab=vss}
N 2120 -530 2120 -600 {lab=vdd}
N 2120 -500 2130 -500 {lab=vdd}
N 2130 -500 2130 -600 {lab=vdd}
N 2120 -470 2120 520 {lab=drive}
N 2080 550 2080 480 {lab=drive}
N 2080 480 2120 480 {lab=drive}
N 2120 580 2120 770 {lab=replica}
N 2120 550 2130 550 {lab=vss}
N 2130 550 2130 900 {lab=vss}
N 2120 830 2120 900 {lab=vss}
N 2120 800 2130 800 {lab=vss}
N 2080 800 2080 720 {lab=replica}
N 2080 720 2120 720 {lab=replica}
N 2520 770 2520 300 {lab=drive}
N 2520 300 2120 300 {lab=drive}
N 2520 830 2520 900 {lab=vss}
N 2520 800 2530 800 {lab=vss}
N 2530 800 2530 900 {lab=vss}
N 2120 -200 2780 -200 {lab=drive}
N 2820 -230 2820 -600 {lab=vdd}
N 2820 -170 2820 770 {lab=vbn}
N 2820 -200 2830 -200 {lab=vss}
N 2830 -200 2830 -145 {lab=vss}
N 2820 830 2820 900 {lab=vss}
N 2820 800 2830 800 {lab=vss}
N 2830 800 2830 900 {lab=vss}
N 2780 800 2780 720 {lab=vbn}
N 2780 720 2820 720 {lab=vbn}
N 2820 100 3020 100 {lab=vbn}
N 3020 100 3200 100 {lab=vbn}
N 3020 770 3020 100 {lab=vbn}
N 3020 830 3020 900 {lab=vss}
N 3020 800 3030 800 {lab=vss}
N 3030 800 3030 900 {lab=vss}
N 3420 -530 3420 -600 {lab=vdd}
N 3420 -500 3430 -500 {lab=vdd}
N 3430 -500 3430 -600 {lab=vdd}
N 3380 -500 3380 -420 {lab=vbp}
N 3380 -420 3420 -420 {lab=vbp}
N 3420 -470 3420 770 {lab=vbp}
N 3420 830 3420 900 {lab=vss}
N 3420 800 3430 800 {lab=vss}
N 3430 800 3430 900 {lab=vss}
N 3620 -530 3620 -600 {lab=vdd}
N 3620 -500 3630 -500 {lab=vdd}
N 3630 -500 3630 -600 {lab=vdd}
N 3620 -470 3620 -300 {lab=vbp}
N 3620 -300 3420 -300 {lab=vbp}
N 3420 100 3750 100 {lab=vbp}
N 3920 -530 3920 -600 {lab=vdd}
N 3920 -500 3930 -500 {lab=vdd}
N 3930 -500 3930 -600 {lab=vdd}
N 3920 -470 3920 770 {lab=line_low}
N 3920 830 3920 900 {lab=vss}
N 3920 800 3930 800 {lab=vss}
N 3930 800 3930 900 {lab=vss}
N 4120 -530 4120 -600 {lab=vdd}
N 4120 -500 4130 -500 {lab=vdd}
N 4130 -500 4130 -600 {lab=vdd}
N 4120 -470 4120 -300 {lab=line_low}
N 4120 -300 3920 -300 {lab=line_low}
N 4420 -530 4420 -600 {lab=vdd}
N 4420 -500 4430 -500 {lab=vdd}
N 4430 -500 4430 -600 {lab=vdd}
N 4420 -470 4420 -420 {lab=slow_top}
N 4420 -360 4420 -320 {lab=slow1}
N 4420 -260 4420 -220 {lab=slow2}
N 4420 -160 4420 -120 {lab=slow3}
N 4420 -60 4420 -20 {lab=vcasn}
N 4420 40 4420 80 {lab=slow5}
N 4420 140 4420 180 {lab=slow6}
N 4420 240 4420 280 {lab=slow7}
N 4420 340 4420 380 {lab=slow8}
N 4420 440 4420 480 {lab=slow9}
N 4420 540 4420 900 {lab=vss}
N 4820 -550 4820 -600 {lab=vdd}
N 4820 -490 4820 -460 {lab=fast_mid}
N 4820 -520 4830 -520 {lab=vdd}
N 4820 -430 4830 -430 {lab=vdd}
N 4830 -430 4830 -600 {lab=vdd}
N 4820 -400 4820 -360 {lab=fast_top}
N 4820 -300 4820 -280 {lab=fast1}
N 4820 -220 4820 -200 {lab=fast2}
N 4820 -140 4820 -120 {lab=fast3}
N 4820 -60 4820 -20 {lab=vcasn}
N 4820 40 4820 60 {lab=fast5}
N 4820 120 4820 140 {lab=fast6}
N 4820 200 4820 220 {lab=fast7}
N 4820 280 4820 300 {lab=fast8}
N 4820 360 4820 380 {lab=fast9}
N 4820 440 4820 510 {lab=fast_bottom}
N 4820 570 4820 670 {lab=fast_low}
N 4820 730 4820 900 {lab=vss}
N 4820 540 4830 540 {lab=vss}
N 4830 540 4830 900 {lab=vss}
N 4820 700 4830 700 {lab=vss}
N 4420 -40 4820 -40 {lab=vcasn}
N 4820 -40 5200 -40 {lab=vcasn}
N 5020 70 5020 -40 {lab=vcasn}
N 5020 130 5020 900 {lab=vss}
N 5020 100 5030 100 {lab=vss}
N 5030 100 5030 900 {lab=vss}
N 5420 -530 5420 -600 {lab=vdd}
N 5420 -470 5420 -330 {lab=nor_mid}
N 5420 -500 5430 -500 {lab=vdd}
N 5420 -300 5430 -300 {lab=vdd}
N 5430 -300 5430 -600 {lab=vdd}
N 5420 -270 5420 770 {lab=ready}
N 5420 830 5420 900 {lab=vss}
N 5420 800 5430 800 {lab=vss}
N 5430 800 5430 900 {lab=vss}
N 5620 770 5620 700 {lab=ready}
N 5420 700 5620 700 {lab=ready}
N 5620 830 5620 900 {lab=vss}
N 5620 800 5630 800 {lab=vss}
N 5630 800 5630 900 {lab=vss}
N 5780 -500 5780 800 {lab=ready}
N 5620 700 5780 700 {lab=ready}
N 5820 -470 5820 770 {lab=ready_b}
N 5820 -530 5820 -600 {lab=vdd}
N 5820 -500 5830 -500 {lab=vdd}
N 5830 -500 5830 -600 {lab=vdd}
N 5820 830 5820 900 {lab=vss}
N 5820 800 5830 800 {lab=vss}
N 5830 800 5830 900 {lab=vss}
N 5820 0 5900 0 {lab=ready_b}
N 6220 -530 6220 -600 {lab=vdd_logic}
N 6220 -500 6230 -500 {lab=vdd_logic}
N 6230 -500 6230 -600 {lab=vdd_logic}
N 6220 -470 6220 770 {lab=ready_low}
N 6220 830 6220 900 {lab=vss}
N 6220 800 6230 800 {lab=vss}
N 6230 800 6230 900 {lab=vss}
N 6180 -500 6180 0 {lab=ready}
N 6180 0 6180 800 {lab=ready}
N 6520 -530 6520 -600 {lab=vdd_logic}
N 6520 -500 6530 -500 {lab=vdd_logic}
N 6530 -500 6530 -600 {lab=vdd_logic}
N 6520 -470 6520 770 {lab=bias_ok}
N 6520 830 6520 900 {lab=vss}
N 6520 800 6530 800 {lab=vss}
N 6530 800 6530 900 {lab=vss}
N 6480 -500 6480 800 {lab=ready_low}
N 6220 100 6480 100 {lab=ready_low}
N 6520 200 6700 200 {lab=bias_ok}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=pd_n}
C {ipin.sym} -600 -60 0 0 {name=p2 lab=pd}
C {opin.sym} 3200 100 0 0 {name=p3 lab=vbn}
C {opin.sym} 5200 -40 0 0 {name=p4 lab=vcasn}
C {opin.sym} 3750 100 0 0 {name=p5 lab=vbp}
C {opin.sym} 6700 200 0 0 {name=p6 lab=bias_ok}
C {iopin.sym} -400 -600 0 1 {name=p7 lab=vdd}
C {iopin.sym} 6000 -600 0 1 {name=p8 lab=vdd_logic}
C {iopin.sym} -400 900 0 1 {name=p9 lab=vss}
C {lab_wire.sym} -20 0 0 0 {name=l1 lab=core_n}
C {lab_wire.sym} 320 -100 0 0 {name=l2 lab=core_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 1 {name=MN1 w=1u l=4.5u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MN2 w=4u l=4.5u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 330 355 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 320 380 0 0 {name=l4 lab=degen}
C {sg13g2_pr/rppd.sym} 320 450 0 1 {name=RS w=1u l=419u model=rppd spiceprefix=X body=vss b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 1 {name=MP1 w=3.5u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=MP2 w=3.5u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -500 0 0 {name=MD1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 480 -500 0 0 {name=l5 lab=pd_n}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 800 0 0 {name=MD2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} -320 800 0 0 {name=l6 lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MS1 w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 980 800 0 0 {name=l7 lab=core_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MS2 w=0.5u l=150u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 980 -300 0 0 {name=l8 lab=vss}
C {lab_wire.sym} 1020 -180 0 0 {name=l9 lab=pullup}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -120 0 0 {name=MS6 w=0.5u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 980 -120 0 0 {name=l12 lab=vss}
C {lab_wire.sym} 1160 0 0 0 {name=l13 lab=sense}
C {sg13g2_pr/cap_cmim.sym} 900 -240 2 1 {name=CP w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 2 1 {name=CS w=3.2u l=3.2u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 150 0 0 {name=MS4 w=0.5u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1770 60 0 1 {name=l14 lab=core_p}
C {lab_wire.sym} 1770 225 0 0 {name=l15 lab=kick}
C {sg13g2_pr/rppd.sym} 1770 300 0 1 {name=RK w=0.5u l=1512u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 1770 550 0 0 {name=l17 lab=limit}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 800 0 0 {name=MS8 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1730 800 0 0 {name=l18 lab=pd_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -500 0 0 {name=MS5 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1480 -500 0 0 {name=l19 lab=pd_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -500 0 0 {name=MP3 w=1.75u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2080 -500 0 0 {name=l20 lab=core_p}
C {lab_wire.sym} 2320 -200 0 0 {name=l21 lab=drive}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 550 0 0 {name=MR1 w=1u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_wire.sym} 2120 650 0 0 {name=l22 lab=replica}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MR2 w=1u l=9u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -200 0 0 {name=MF w=4u l=1u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2830 -145 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=ML w=4u l=9u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 800 0 0 {name=MD3 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2980 800 0 0 {name=l24 lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 800 0 0 {name=MD4 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2480 800 0 0 {name=l25 lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 800 0 0 {name=MB1 w=4u l=4.5u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 3380 800 0 0 {name=l26 lab=core_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -500 0 0 {name=MB2 w=12.8u l=4u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -500 0 0 {name=MD5 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3580 -500 0 0 {name=l27 lab=pd_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -500 0 0 {name=MK1 w=3.35u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3880 -500 0 0 {name=l28 lab=core_p}
C {lab_wire.sym} 3920 100 0 0 {name=l29 lab=line_low}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 800 0 0 {name=MK2 w=2u l=9u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3880 800 0 0 {name=l30 lab=vbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -500 0 0 {name=MD6 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4080 -500 0 0 {name=l31 lab=pd_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -500 0 0 {name=MK3 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 5380 -500 0 0 {name=l32 lab=line_low}
C {lab_wire.sym} 5420 -400 0 0 {name=l33 lab=nor_mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -300 0 0 {name=MK4 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 5380 -300 0 0 {name=l34 lab=sense}
C {lab_wire.sym} 5420 200 0 0 {name=l35 lab=ready}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 800 0 0 {name=MK5 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 5380 800 0 0 {name=l36 lab=line_low}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 800 0 0 {name=MK6 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 5580 800 0 0 {name=l37 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -500 0 0 {name=MK7 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 800 0 0 {name=MK8 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 5900 0 0 1 {name=l38 lab=ready_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 -500 0 0 {name=MO1 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 6180 0 0 0 {name=l39 lab=ready}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 800 0 0 {name=MO2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_wire.sym} 6350 100 0 0 {name=l40 lab=ready_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 -500 0 0 {name=MO3 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 800 0 0 {name=MO4 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -500 0 0 {name=MV1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4380 -500 0 0 {name=l41 lab=pd}
C {lab_wire.sym} 4420 -440 0 0 {name=l42 lab=slow_top}
C {sg13g2_pr/rppd.sym} 4420 -390 0 0 {name=RV1 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4420 -340 0 0 {name=l43 lab=slow1}
C {sg13g2_pr/rppd.sym} 4420 -290 0 0 {name=RV2 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4420 -240 0 0 {name=l44 lab=slow2}
C {sg13g2_pr/rppd.sym} 4420 -190 0 0 {name=RV3 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4420 -140 0 0 {name=l45 lab=slow3}
C {sg13g2_pr/rppd.sym} 4420 -90 0 0 {name=RV4 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {sg13g2_pr/rppd.sym} 4420 10 0 0 {name=RV5 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4420 60 0 0 {name=l46 lab=slow5}
C {sg13g2_pr/rppd.sym} 4420 110 0 0 {name=RV6 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4420 160 0 0 {name=l47 lab=slow6}
C {sg13g2_pr/rppd.sym} 4420 210 0 0 {name=RV7 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4420 260 0 0 {name=l48 lab=slow7}
C {sg13g2_pr/rppd.sym} 4420 310 0 0 {name=RV8 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4420 360 0 0 {name=l49 lab=slow8}
C {sg13g2_pr/rppd.sym} 4420 410 0 0 {name=RV9 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4420 460 0 0 {name=l50 lab=slow9}
C {sg13g2_pr/rppd.sym} 4420 510 0 0 {name=RV10 w=0.5u l=420u model=rppd spiceprefix=X body=vss b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 100 0 0 {name=MV2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4980 100 0 0 {name=l51 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -520 0 0 {name=MV3 w=8u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4780 -520 0 0 {name=l52 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -430 0 0 {name=MV4 w=8u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4780 -430 0 0 {name=l53 lab=ready}
C {lab_wire.sym} 4820 -475 0 0 {name=l54 lab=fast_mid}
C {lab_wire.sym} 4820 -380 0 0 {name=l55 lab=fast_top}
C {sg13g2_pr/rppd.sym} 4820 -330 0 0 {name=RF1 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4820 -290 0 0 {name=l56 lab=fast1}
C {sg13g2_pr/rppd.sym} 4820 -250 0 0 {name=RF2 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4820 -210 0 0 {name=l57 lab=fast2}
C {sg13g2_pr/rppd.sym} 4820 -170 0 0 {name=RF3 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4820 -130 0 0 {name=l58 lab=fast3}
C {sg13g2_pr/rppd.sym} 4820 -90 0 0 {name=RF4 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {sg13g2_pr/rppd.sym} 4820 10 0 0 {name=RF5 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4820 50 0 0 {name=l59 lab=fast5}
C {sg13g2_pr/rppd.sym} 4820 90 0 0 {name=RF6 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4820 130 0 0 {name=l60 lab=fast6}
C {sg13g2_pr/rppd.sym} 4820 170 0 0 {name=RF7 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4820 210 0 0 {name=l61 lab=fast7}
C {sg13g2_pr/rppd.sym} 4820 250 0 0 {name=RF8 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4820 290 0 0 {name=l62 lab=fast8}
C {sg13g2_pr/rppd.sym} 4820 330 0 0 {name=RF9 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4820 370 0 0 {name=l63 lab=fast9}
C {sg13g2_pr/rppd.sym} 4820 410 0 0 {name=RF10 w=0.5u l=42u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 4820 475 0 0 {name=l64 lab=fast_bottom}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 540 0 0 {name=MV5 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4780 540 0 0 {name=l65 lab=ready_b}
C {lab_wire.sym} 4820 620 0 0 {name=l66 lab=fast_low}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 700 0 0 {name=MV6 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4780 700 0 0 {name=l67 lab=pd_n}
T {A second vbp leg runs until ready rises,
so the line slews at twice the current after
a power-down. Both legs are switched, so vbp
does not move when the boost ends.} 3400 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 1400 0 0 {name=MB3 w=4u l=4.5u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 3380 1400 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 3420 1370 0 1 {name=l69 lab=vbp}
C {lab_pin.sym} 3420 1430 0 1 {name=l70 lab=boost_low}
C {lab_pin.sym} 3420 1400 0 1 {name=l71 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 1600 0 0 {name=MB4 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3380 1600 0 0 {name=l72 lab=ready_b}
C {lab_pin.sym} 3420 1570 0 1 {name=l73 lab=boost_low}
C {lab_pin.sym} 3420 1630 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 3420 1600 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1400 0 0 {name=MB5 w=12.8u l=4u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 3680 1400 0 0 {name=l76 lab=vbp}
C {lab_pin.sym} 3720 1370 0 1 {name=l77 lab=boost_high}
C {lab_pin.sym} 3720 1430 0 1 {name=l78 lab=vbp}
C {lab_pin.sym} 3720 1400 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1200 0 0 {name=MB6 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3680 1200 0 0 {name=l80 lab=ready}
C {lab_pin.sym} 3720 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3720 1230 0 1 {name=l82 lab=boost_high}
C {lab_pin.sym} 3720 1200 0 1 {name=l83 lab=vdd}
