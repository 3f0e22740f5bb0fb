v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_comp, calibration comparator} -300 -860 0 0 0.6 0.6 {}
T {bias switch and preamplifier} 0 -720 0 0 0.35 0.35 {}
T {regenerative latch} 1100 -720 0 0 0.35 0.35 {}
T {output buffers} 2650 -720 0 0 0.35 0.35 {}
T {set-reset latch, q cleared while cal is low} 3200 -720 0 0 0.35 0.35 {}
T {down-shifter to vdd_logic} 4300 -720 0 0 0.35 0.35 {}
T {passes vbp during cal} 40 -200 0 0 0.2 0.2 {}
T {turns the tail off outside
cal, whatever vbp does} 240 -455 0 0 0.2 0.2 {}
T {4 uA, 0.8 of the
10u/4u bias reference} 605 -520 0 0 0.2 0.2 {}
T {10 um2 for offset, about
25 fF at the input} 440 -200 0 0 0.2 0.2 {}
T {matched to M1} 705 -260 0 0 0.2 0.2 {}
T {long diode load, gain
about 4 over M1} 440 345 0 0 0.2 0.2 {}
T {matched to M3} 670 340 0 0 0.2 0.2 {}
T {M13 and M14 reset the
latch while strobe is low} 1150 -400 0 0 0.2 0.2 {}
T {no tail switch and no reset
devices of their own: M7 and M8
conduct through M9 and M10
in reset, so x1 and x2 never
float, and a switched channel
cannot lift them past vdd} 820 -330 0 0 0.2 0.2 {}
T {M9 to M12
cross-coupled} 1700 -40 0 0 0.2 0.2 {}
T {mirrors twice
the M3 current} 1400 130 0 0 0.2 0.2 {}
T {matched to M7} 2100 140 0 0 0.2 0.2 {}
T {M17 to M20 put equal
loads on o1 and o2} 2760 -150 0 0 0.2 0.2 {}
T {three in series} 3360 -360 0 0 0.2 0.2 {}
T {M24 to M26 minimum} 3290 510 0 0 0.2 0.2 {}
T {two in series} 4060 -360 0 0 0.2 0.2 {}
T {M29 and M30 minimum} 3990 510 0 0 0.2 0.2 {}
T {off while q is at vdd} 4500 -520 0 0 0.2 0.2 {}
T {minimum} 4500 440 0 0 0.2 0.2 {}
T {thick oxide, thin-oxide
leakage is nA at ff_hot} 4800 -520 0 0 0.2 0.2 {}
T {thick oxide, thin-oxide
leakage is nA at ff_hot} 4800 440 0 0 0.2 0.2 {}
N -200 -600 3980 -600 {lab=vdd}
N -200 600 4730 600 {lab=vss}
N 4300 -600 4730 -600 {lab=vdd_logic}
N 20 -330 20 -380 {lab=vbp}
N 20 -270 20 -220 {lab=gp}
N 20 -220 220 -220 {lab=gp}
N 20 -300 30 -300 {lab=vdd}
N 30 -300 30 -245 {lab=vdd}
N 220 -530 220 -600 {lab=vdd}
N 220 -470 220 -220 {lab=gp}
N 220 -500 230 -500 {lab=vdd}
N 230 -500 230 -600 {lab=vdd}
N 220 -400 440 -400 {lab=gp}
N 440 -400 440 -500 {lab=gp}
N 440 -500 480 -500 {lab=gp}
N 520 -530 520 -600 {lab=vdd}
N 520 -500 530 -500 {lab=vdd}
N 530 -500 530 -600 {lab=vdd}
N 520 -470 520 -330 {lab=tail}
N 420 -330 620 -330 {lab=tail}
N 420 -280 420 -330 {lab=tail}
N 420 -250 420 -280 {lab=tail}
N 420 -220 420 270 {lab=pa}
N 620 -280 620 -330 {lab=tail}
N 620 -250 620 -280 {lab=tail}
N 620 -220 620 270 {lab=pb}
N 420 330 420 600 {lab=vss}
N 420 300 430 300 {lab=vss}
N 430 300 430 600 {lab=vss}
N 380 300 380 220 {lab=pa}
N 380 220 420 220 {lab=pa}
N 620 330 620 600 {lab=vss}
N 620 300 620 330 {lab=vss}
N 660 300 660 220 {lab=pb}
N 660 220 620 220 {lab=pb}
N 1370 -530 1370 -600 {lab=vdd}
N 1370 -500 1380 -500 {lab=vdd}
N 1380 -500 1380 -600 {lab=vdd}
N 1370 -470 1370 -200 {lab=o1}
N 1370 -200 1580 -200 {lab=o1}
N 1580 -530 1580 -600 {lab=vdd}
N 1580 -500 1580 -530 {lab=vdd}
N 1580 -470 1580 -130 {lab=o1}
N 1580 -70 1580 120 {lab=x1}
N 1580 -100 1575 -100 {lab=vss}
N 1575 -100 1575 -45 {lab=vss}
N 1580 180 1580 600 {lab=vss}
N 1580 150 1575 150 {lab=vss}
N 1575 150 1575 205 {lab=vss}
N 2020 -530 2020 -600 {lab=vdd}
N 2020 -500 2030 -500 {lab=vdd}
N 2030 -500 2030 -600 {lab=vdd}
N 2020 -470 2020 -130 {lab=o2}
N 2020 -70 2020 120 {lab=x2}
N 2020 -100 2030 -100 {lab=vss}
N 2030 -100 2030 -45 {lab=vss}
N 2020 180 2020 600 {lab=vss}
N 2020 150 2030 150 {lab=vss}
N 2030 150 2030 205 {lab=vss}
N 2230 -530 2230 -600 {lab=vdd}
N 2230 -500 2230 -530 {lab=vdd}
N 2230 -470 2230 -200 {lab=o2}
N 2230 -200 2020 -200 {lab=o2}
N 1620 -500 1650 -500 {lab=o2}
N 1650 -500 1650 -100 {lab=o2}
N 1650 -100 1620 -100 {lab=o2}
N 1980 -500 1950 -500 {lab=o1}
N 1950 -500 1950 -100 {lab=o1}
N 1950 -100 1980 -100 {lab=o1}
N 1650 -300 2020 -300 {lab=o2}
N 1580 -260 1950 -260 {lab=o1}
N 2720 -530 2720 -600 {lab=vdd}
N 2720 -500 2730 -500 {lab=vdd}
N 2730 -500 2730 -600 {lab=vdd}
N 2680 -500 2680 0 {lab=o1}
N 2680 0 2680 450 {lab=o1}
N 2720 -470 2720 420 {lab=sn}
N 2720 480 2720 600 {lab=vss}
N 2720 450 2730 450 {lab=vss}
N 2730 450 2730 600 {lab=vss}
N 2970 -530 2970 -600 {lab=vdd}
N 2970 -500 2980 -500 {lab=vdd}
N 2980 -500 2980 -600 {lab=vdd}
N 2930 -500 2930 0 {lab=o2}
N 2930 0 2930 450 {lab=o2}
N 2970 -470 2970 420 {lab=sp}
N 2970 480 2970 600 {lab=vss}
N 2970 450 2980 450 {lab=vss}
N 2980 450 2980 600 {lab=vss}
N 3270 -530 3270 -600 {lab=vdd}
N 3270 -470 3270 -380 {lab=n1}
N 3270 -320 3270 -230 {lab=n2}
N 3270 -170 3270 420 {lab=q}
N 3270 -500 3280 -500 {lab=vdd}
N 3270 -350 3280 -350 {lab=vdd}
N 3270 -200 3280 -200 {lab=vdd}
N 3280 -200 3280 -600 {lab=vdd}
N 3270 480 3270 600 {lab=vss}
N 3270 450 3280 450 {lab=vss}
N 3280 450 3280 600 {lab=vss}
N 3470 420 3470 350 {lab=q}
N 3470 480 3470 600 {lab=vss}
N 3470 450 3480 450 {lab=vss}
N 3480 450 3480 600 {lab=vss}
N 3670 420 3670 350 {lab=q}
N 3670 480 3670 600 {lab=vss}
N 3670 450 3680 450 {lab=vss}
N 3680 450 3680 600 {lab=vss}
N 3270 350 3670 350 {lab=q}
N 3970 -530 3970 -600 {lab=vdd}
N 3970 -470 3970 -380 {lab=n3}
N 3970 -320 3970 420 {lab=qb}
N 3970 -500 3980 -500 {lab=vdd}
N 3970 -350 3980 -350 {lab=vdd}
N 3980 -350 3980 -600 {lab=vdd}
N 3970 480 3970 600 {lab=vss}
N 3970 450 3980 450 {lab=vss}
N 3980 450 3980 600 {lab=vss}
N 4170 420 4170 350 {lab=qb}
N 3970 350 4170 350 {lab=qb}
N 4170 480 4170 600 {lab=vss}
N 4170 450 4180 450 {lab=vss}
N 4180 450 4180 600 {lab=vss}
N 4420 -530 4420 -600 {lab=vdd_logic}
N 4420 -500 4430 -500 {lab=vdd_logic}
N 4430 -500 4430 -600 {lab=vdd_logic}
N 4380 -500 4380 0 {lab=q}
N 4380 0 4380 450 {lab=q}
N 4420 -470 4420 420 {lab=ql}
N 4420 480 4420 600 {lab=vss}
N 4420 450 4430 450 {lab=vss}
N 4430 450 4430 600 {lab=vss}
N 4720 -530 4720 -600 {lab=vdd_logic}
N 4720 -500 4730 -500 {lab=vdd_logic}
N 4730 -500 4730 -600 {lab=vdd_logic}
N 4680 -500 4680 450 {lab=ql}
N 4420 0 4680 0 {lab=ql}
N 4720 -470 4720 420 {lab=cmp}
N 4720 480 4720 600 {lab=vss}
N 4720 450 4730 450 {lab=vss}
N 4730 450 4730 600 {lab=vss}
N 4720 100 4900 100 {lab=cmp}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=strobe}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=strobe_n}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=cal}
C {ipin.sym} -300 0 0 0 {name=p6 lab=cal_n}
C {ipin.sym} -300 40 0 0 {name=p7 lab=vbp}
C {opin.sym} 4900 100 0 0 {name=p8 lab=cmp}
C {iopin.sym} -200 -600 0 1 {name=p9 lab=vdd}
C {iopin.sym} 4300 -600 0 1 {name=p10 lab=vdd_logic}
C {iopin.sym} -200 600 0 1 {name=p11 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MBS w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=cal_n}
C {lab_pin.sym} 20 -380 0 1 {name=l2 lab=vbp}
C {lab_pin.sym} 30 -245 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MBU w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 180 -500 0 0 {name=l4 lab=cal}
C {lab_wire.sym} 330 -400 0 0 {name=l5 lab=gp}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -500 0 0 {name=MT w=8u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_wire.sym} 580 -330 0 0 {name=l6 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=M1 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 380 -250 0 0 {name=l7 lab=inp}
C {lab_wire.sym} 420 0 0 0 {name=l8 lab=pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -250 0 1 {name=M2 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 660 -250 0 1 {name=l9 lab=inn}
C {lab_wire.sym} 620 0 0 0 {name=l10 lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M3 w=2u l=8u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 1 {name=M4 w=2u l=8u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 150 0 1 {name=M7 w=2u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 150 0 1 {name=l15 lab=pa}
C {lab_pin.sym} 1575 205 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 150 0 0 {name=M8 w=2u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1980 150 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 2030 205 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 1 {name=M9 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1575 -45 0 0 {name=l19 lab=vss}
C {lab_wire.sym} 1580 80 0 0 {name=l20 lab=x1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=M10 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2030 -45 0 1 {name=l21 lab=vss}
C {lab_wire.sym} 2020 80 0 0 {name=l22 lab=x2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 1 {name=M11 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_wire.sym} 1580 -400 0 0 {name=l23 lab=o1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -500 0 0 {name=M12 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_wire.sym} 2020 -400 0 0 {name=l24 lab=o2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -500 0 0 {name=M13 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1330 -500 0 0 {name=l25 lab=strobe}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -500 0 1 {name=M14 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2270 -500 0 1 {name=l26 lab=strobe}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -500 0 0 {name=M17 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2680 0 0 0 {name=l29 lab=o1}
C {lab_wire.sym} 2720 100 0 0 {name=l30 lab=sn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 450 0 0 {name=M18 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 -500 0 0 {name=M19 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2930 0 0 0 {name=l31 lab=o2}
C {lab_wire.sym} 2970 100 0 0 {name=l32 lab=sp}
C {sg13g2_pr/sg13_hv_nmos.sym} 2950 450 0 0 {name=M20 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 -500 0 0 {name=M21 w=1.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3230 -500 0 0 {name=l33 lab=cal_n}
C {lab_wire.sym} 3270 -425 0 0 {name=l34 lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 -350 0 0 {name=M22 w=1.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3230 -350 0 0 {name=l35 lab=sn}
C {lab_wire.sym} 3270 -275 0 0 {name=l36 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 -200 0 0 {name=M23 w=1.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3230 -200 0 0 {name=l37 lab=qb}
C {lab_wire.sym} 3370 350 0 0 {name=l38 lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 450 0 0 {name=M24 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3230 450 0 0 {name=l39 lab=qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 450 0 0 {name=M25 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3430 450 0 0 {name=l40 lab=sn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 450 0 0 {name=M26 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3630 450 0 0 {name=l41 lab=cal_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 3950 -500 0 0 {name=M27 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3930 -500 0 0 {name=l42 lab=q}
C {lab_wire.sym} 3970 -425 0 0 {name=l43 lab=n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3950 -350 0 0 {name=M28 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3930 -350 0 0 {name=l44 lab=sp}
C {lab_wire.sym} 4070 350 0 0 {name=l45 lab=qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3950 450 0 0 {name=M29 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3930 450 0 0 {name=l46 lab=sp}
C {sg13g2_pr/sg13_hv_nmos.sym} 4150 450 0 0 {name=M30 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4130 450 0 0 {name=l47 lab=q}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -500 0 0 {name=M31 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4380 0 0 0 {name=l48 lab=q}
C {lab_wire.sym} 4550 0 0 0 {name=l49 lab=ql}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 450 0 0 {name=M32 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -500 0 0 {name=M33 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 450 0 0 {name=M34 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
