v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_ls, typed out by scripts/schematic.tcl from xschem/src/islet_ls.tcl} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {opin.sym} -400 80 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd_logic}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MIN w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=p9 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p10 lab=vss}
T {thick oxide, thin-oxide leakage is nA at ff_hot} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MIP w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 30 0 0 {name=p11 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=p12 lab=in}
C {lab_pin.sym} 420 -30 0 0 {name=p13 lab=vdd_logic}
C {lab_pin.sym} 420 0 0 0 {name=p14 lab=vdd_logic}
T {thick oxide, drives MN2 from 1.08 V} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 w=8u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 820 -30 0 0 {name=p15 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=p16 lab=in}
C {lab_pin.sym} 820 30 0 0 {name=p17 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=p18 lab=vss}
T {beats MP1 at 1.08 V gate drive, ss_cold} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 w=8u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 -30 0 0 {name=p19 lab=xb}
C {lab_pin.sym} 1180 0 0 0 {name=p20 lab=inb}
C {lab_pin.sym} 1220 30 0 0 {name=p21 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=p22 lab=vss}
T {beats MP2 at 1.08 V gate drive, ss_cold} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP1 w=1u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 30 0 0 {name=p23 lab=x}
C {lab_pin.sym} 1580 0 0 0 {name=p24 lab=xb}
C {lab_pin.sym} 1620 -30 0 0 {name=p25 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=p26 lab=vdd}
T {twice MP2, so x wins the power-up race} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP2 w=0.5u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 30 0 0 {name=p27 lab=xb}
C {lab_pin.sym} 1980 0 0 0 {name=p28 lab=x}
C {lab_pin.sym} 2020 -30 0 0 {name=p29 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=p30 lab=vdd}
T {weak load} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MK w=0.3u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 210 0 0 {name=p31 lab=xb}
C {lab_pin.sym} -20 240 0 0 {name=p32 lab=x}
C {lab_pin.sym} 20 270 0 0 {name=p33 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=p34 lab=vss}
T {keeps xb low while vdd_logic is down} -60 285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 240 0 0 {name=CX w=4u l=4u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 400 210 0 0 {name=p35 lab=x}
C {lab_pin.sym} 400 270 0 0 {name=p36 lab=vdd}
T {24 fF, x follows a fast vdd ramp} 340 285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 240 0 0 {name=CXB w=4u l=4u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 210 0 0 {name=p37 lab=xb}
C {lab_pin.sym} 800 270 0 0 {name=p38 lab=vss}
T {24 fF, xb stays at vss on a fast ramp} 740 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 240 0 0 {name=MOP w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 270 0 0 {name=p39 lab=out}
C {lab_pin.sym} 1180 240 0 0 {name=p40 lab=x}
C {lab_pin.sym} 1220 210 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} 1220 240 0 0 {name=p42 lab=vdd}
T {100 fF in a few ns} 1140 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=MON w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1620 210 0 0 {name=p43 lab=out}
C {lab_pin.sym} 1580 240 0 0 {name=p44 lab=x}
C {lab_pin.sym} 1620 270 0 0 {name=p45 lab=vss}
C {lab_pin.sym} 1620 240 0 0 {name=p46 lab=vss}
T {100 fF in a few ns} 1540 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 240 0 0 {name=MOBP w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2020 270 0 0 {name=p47 lab=outb}
C {lab_pin.sym} 1980 240 0 0 {name=p48 lab=xb}
C {lab_pin.sym} 2020 210 0 0 {name=p49 lab=vdd}
C {lab_pin.sym} 2020 240 0 0 {name=p50 lab=vdd}
T {100 fF in a few ns} 1940 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MOBN w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 450 0 0 {name=p51 lab=outb}
C {lab_pin.sym} -20 480 0 0 {name=p52 lab=xb}
C {lab_pin.sym} 20 510 0 0 {name=p53 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=p54 lab=vss}
T {100 fF in a few ns} -60 525 0 0 0.2 0.2 {}
