v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_ls, level shifter from 1.2 V to 3.3 V} -100 -640 0 0 0.6 0.6 {}
T {thick oxide, drives
MN2 from 1.08 V} 200 -320 0 0 0.2 0.2 {}
T {thick oxide, thin-oxide
leakage is nA at ff_hot} 200 290 0 0 0.2 0.2 {}
T {twice MP2, so x wins the power-up race} 600 -420 0 0 0.2 0.2 {}
T {weak load} 1000 -320 0 0 0.2 0.2 {}
T {24 fF, x follows a
fast vdd ramp} 300 -140 0 0 0.2 0.2 {}
T {beats MP1 at 1.08 V
gate drive, ss_cold} 600 345 0 0 0.2 0.2 {}
T {beats MP2 at 1.08 V
gate drive, ss_cold} 940 345 0 0 0.2 0.2 {}
T {keeps xb low while
vdd_logic is down} 1140 345 0 0 0.2 0.2 {}
T {24 fF, xb stays at vss
on a fast ramp} 1270 300 0 0 0.2 0.2 {}
T {MOP to MOBN drive
100 fF in a few ns} 1560 -150 0 0 0.2 0.2 {}
N -100 -450 130 -450 {lab=vdd_logic}
N 300 -450 1930 -450 {lab=vdd}
N -100 450 1930 450 {lab=vss}
N -100 0 80 0 {lab=in}
N 80 -300 80 0 {lab=in}
N 80 0 80 300 {lab=in}
N 120 -330 120 -450 {lab=vdd_logic}
N 120 -300 130 -300 {lab=vdd_logic}
N 130 -300 130 -450 {lab=vdd_logic}
N 120 -270 120 270 {lab=inb}
N 120 330 120 450 {lab=vss}
N 120 300 130 300 {lab=vss}
N 130 300 130 450 {lab=vss}
N 580 -330 580 -450 {lab=vdd}
N 580 -300 580 -330 {lab=vdd}
N 580 -270 580 270 {lab=x}
N 580 330 580 450 {lab=vss}
N 580 300 590 300 {lab=vss}
N 590 300 590 450 {lab=vss}
N 920 -330 920 -450 {lab=vdd}
N 920 -300 930 -300 {lab=vdd}
N 930 -300 930 -450 {lab=vdd}
N 920 -270 920 270 {lab=xb}
N 920 330 920 450 {lab=vss}
N 920 300 930 300 {lab=vss}
N 930 300 930 450 {lab=vss}
N 620 -300 650 -300 {lab=xb}
N 650 -300 650 -200 {lab=xb}
N 650 -200 920 -200 {lab=xb}
N 880 -300 850 -300 {lab=x}
N 850 -300 850 -150 {lab=x}
N 850 -150 580 -150 {lab=x}
N 450 -230 450 -450 {lab=vdd}
N 450 -170 450 -100 {lab=x}
N 450 -100 580 -100 {lab=x}
N 1120 270 1120 100 {lab=xb}
N 1120 330 1120 450 {lab=vss}
N 1120 300 1130 300 {lab=vss}
N 1130 300 1130 450 {lab=vss}
N 920 100 1120 100 {lab=xb}
N 1120 100 1250 100 {lab=xb}
N 1250 220 1250 100 {lab=xb}
N 1250 280 1250 450 {lab=vss}
N 1520 -330 1520 -450 {lab=vdd}
N 1520 -300 1530 -300 {lab=vdd}
N 1530 -300 1530 -450 {lab=vdd}
N 1480 -300 1480 0 {lab=x}
N 1480 0 1480 300 {lab=x}
N 1520 -270 1520 270 {lab=out}
N 1520 330 1520 450 {lab=vss}
N 1520 300 1530 300 {lab=vss}
N 1530 300 1530 450 {lab=vss}
N 1520 0 1650 0 {lab=out}
N 1920 -330 1920 -450 {lab=vdd}
N 1920 -300 1930 -300 {lab=vdd}
N 1930 -300 1930 -450 {lab=vdd}
N 1880 -300 1880 0 {lab=xb}
N 1880 0 1880 300 {lab=xb}
N 1920 -270 1920 270 {lab=outb}
N 1920 330 1920 450 {lab=vss}
N 1920 300 1930 300 {lab=vss}
N 1930 300 1930 450 {lab=vss}
N 1920 0 2050 0 {lab=outb}
C {ipin.sym} -100 0 0 0 {name=p1 lab=in}
C {opin.sym} 1650 0 0 0 {name=p2 lab=out}
C {opin.sym} 2050 0 0 0 {name=p3 lab=outb}
C {iopin.sym} 300 -450 0 1 {name=p4 lab=vdd}
C {iopin.sym} -100 -450 0 1 {name=p5 lab=vdd_logic}
C {iopin.sym} -100 450 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MIN w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MIP w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_wire.sym} 120 100 0 0 {name=l1 lab=inb}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 300 0 0 {name=MN1 w=8u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 540 300 0 0 {name=l2 lab=in}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MN2 w=8u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 880 300 0 0 {name=l3 lab=inb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 1 {name=MP1 w=1u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_wire.sym} 580 50 0 0 {name=l4 lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MP2 w=0.5u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_wire.sym} 1020 100 0 0 {name=l5 lab=xb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MK w=0.3u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1080 300 0 0 {name=l6 lab=x}
C {sg13g2_pr/cap_cmim.sym} 450 -200 2 1 {name=CX w=4u l=4u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1250 250 0 0 {name=CXB w=4u l=4u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MOP w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1480 0 0 0 {name=l7 lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MON w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=MOBP w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1880 0 0 0 {name=l8 lab=xb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 300 0 0 {name=MOBN w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
