v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {islet_stage2, second stage and class-A output} -300 -640 0 0 0.6 0.6 {}
T {local bias} 0 -540 0 0 0.4 0.4 {}
T {degenerated pair and folded cascode} 1900 -540 0 0 0.4 0.4 {}
T {output and Miller compensation} 3400 -540 0 0 0.4 0.4 {}
T {5 uA from the bias reference} 100 -365 0 0 0.2 0.2 {}
T {diode of the local
sink line} 100 400 0 0 0.2 0.2 {}
T {holds the sink line low
in power-down} 500 400 0 0 0.2 0.2 {}
T {one Vdsat and twice the
mirror's degeneration drop
above its gate, so the mirror
can sink the 10 uA of a slew} 860 400 0 0 0.2 0.2 {}
T {puts pcas 1.3 V
below the supply} 1220 -365 0 0 0.2 0.2 {}
T {local inverter for
the power-down clamp} 1580 -365 0 0 0.2 0.2 {}
T {10 uA, Vdsat under 0.35 V} 2000 -365 0 0 0.2 0.2 {}
T {wide-swing cascode
mirror, 5 uA, degenerated
against its own noise} 2000 400 0 0 0.2 0.2 {}
T {gm about 130 uS at 5 uA
before degeneration} 2040 -15 0 0 0.2 0.2 {}
T {80 kohm, sets gm2 and with
the pair loads the UGB} 2290 225 0 0 0.2 0.2 {}
T {10 uA} 2590 400 0 0 0.2 0.2 {}
T {turns the output device
off in power-down} 3500 -365 0 0 0.2 0.2 {}
T {about 2.1 kohm, well above 1/gm of
the output device, for a zero near
30 MHz that lifts the phase margin} 3660 5 0 0 0.2 0.2 {}
T {3.2 pF for a UGB near 6 MHz} 3660 105 0 0 0.2 0.2 {}
T {The switch is placed on the output side of Cc, so its
charge goes into a plate held by a low impedance and not
into x. In calibration the plate is held at vref, the
operating level of out.} 3900 50 0 0 0.2 0.2 {}
T {holds the plate at
vref while out
integrates} 3575 225 0 0 0.2 0.2 {}
T {opens during
the preset} 3575 365 0 0 0.2 0.2 {}
T {closed in normal operation,
part of the zero resistance} 4150 345 0 0 0.2 0.2 {}
T {also closed during the preset,
which runs as a follower} 4550 345 0 0 0.2 0.2 {}
T {200 uA near weak inversion,
gm about 2.4 mS for a
38 MHz pole at 10 pF} 5200 -365 0 0 0.2 0.2 {}
T {40 times the local diode} 5200 400 0 0 0.2 0.2 {}
T {about 120 kohm each, 0.6 V at 5 uA, takes most of
the mirror's noise and keeps its gate capacitance low} 1960 560 0 0 0.2 0.2 {}
T {about 240 kohm} 820 560 0 0 0.2 0.2 {}
N -300 -440 5130 -440 {lab=vdd}
N -300 520 5130 520 {lab=vss}
N 20 -370 20 -440 {lab=vdd}
N 20 -340 30 -340 {lab=vdd}
N 30 -340 30 -440 {lab=vdd}
N 20 -310 20 390 {lab=nb}
N 20 450 20 520 {lab=vss}
N 20 420 30 420 {lab=vss}
N 30 420 30 520 {lab=vss}
N -20 420 -20 340 {lab=nb}
N -20 340 20 340 {lab=nb}
N 20 280 420 280 {lab=nb}
N 420 390 420 280 {lab=nb}
N 420 450 420 520 {lab=vss}
N 420 420 430 420 {lab=vss}
N 430 420 430 520 {lab=vss}
N 780 -370 780 -440 {lab=vdd}
N 780 -340 790 -340 {lab=vdd}
N 790 -340 790 -440 {lab=vdd}
N 780 -310 780 390 {lab=ncas}
N 780 450 780 470 {lab=ncas_low}
N 780 420 790 420 {lab=vss}
N 790 420 790 520 {lab=vss}
N 740 420 740 340 {lab=ncas}
N 740 340 780 340 {lab=ncas}
N 1140 -370 1140 -440 {lab=vdd}
N 1140 -340 1150 -340 {lab=vdd}
N 1150 -340 1150 -440 {lab=vdd}
N 1100 -340 1100 -260 {lab=pcas}
N 1100 -260 1140 -260 {lab=pcas}
N 1140 -310 1140 390 {lab=pcas}
N 1140 450 1140 520 {lab=vss}
N 1140 420 1150 420 {lab=vss}
N 1150 420 1150 520 {lab=vss}
N 1500 -370 1500 -440 {lab=vdd}
N 1500 -340 1510 -340 {lab=vdd}
N 1510 -340 1510 -440 {lab=vdd}
N 1500 -310 1500 390 {lab=pd_n}
N 1460 -340 1460 40 {lab=pd}
N 1460 40 1460 420 {lab=pd}
N 1500 40 1560 40 {lab=pd_n}
N 1500 450 1500 520 {lab=vss}
N 1500 420 1510 420 {lab=vss}
N 1510 420 1510 520 {lab=vss}
N 1920 -370 1920 -440 {lab=vdd}
N 1920 -340 1930 -340 {lab=vdd}
N 1930 -160 1930 -440 {lab=vdd}
N 1920 -160 1930 -160 {lab=vdd}
N 1920 -310 1920 -190 {lab=fl}
N 1920 -130 1920 90 {lab=ml}
N 1920 120 1930 120 {lab=vss}
N 1930 120 1930 520 {lab=vss}
N 1920 150 1920 390 {lab=sl}
N 1920 420 1930 420 {lab=vss}
N 1920 450 1920 470 {lab=msl}
N 2280 -30 2280 -250 {lab=fl}
N 2280 -250 1920 -250 {lab=fl}
N 2280 0 2275 0 {lab=vss}
N 2275 0 2275 520 {lab=vss}
N 2280 30 2280 70 {lab=el}
N 2280 70 2340 70 {lab=el}
N 2340 70 2340 100 {lab=el}
N 2340 160 2340 200 {lab=tail2}
N 2720 -30 2720 -250 {lab=fr}
N 2720 -250 3120 -250 {lab=fr}
N 2720 0 2730 0 {lab=vss}
N 2730 0 2730 520 {lab=vss}
N 2720 30 2720 70 {lab=er}
N 2720 70 2660 70 {lab=er}
N 2660 70 2660 100 {lab=er}
N 2660 160 2660 200 {lab=tail2}
N 2340 200 2660 200 {lab=tail2}
N 2500 390 2500 200 {lab=tail2}
N 2500 450 2500 520 {lab=vss}
N 2500 420 2510 420 {lab=vss}
N 2510 420 2510 520 {lab=vss}
N 3120 -370 3120 -440 {lab=vdd}
N 3120 -340 3130 -340 {lab=vdd}
N 3130 -160 3130 -440 {lab=vdd}
N 3120 -160 3130 -160 {lab=vdd}
N 3120 -310 3120 -190 {lab=fr}
N 3120 -130 3120 90 {lab=x}
N 3120 120 3130 120 {lab=vss}
N 3130 120 3130 520 {lab=vss}
N 3120 150 3120 390 {lab=sr}
N 3120 420 3130 420 {lab=vss}
N 3120 450 3120 470 {lab=msr}
N 3120 -20 5000 -20 {lab=x}
N 3420 -370 3420 -440 {lab=vdd}
N 3420 -340 3430 -340 {lab=vdd}
N 3430 -340 3430 -440 {lab=vdd}
N 3420 -310 3420 -20 {lab=x}
N 3560 -20 3560 0 {lab=x}
N 3560 60 3560 100 {lab=m}
N 3560 160 3560 190 {lab=q}
N 3560 190 4780 190 {lab=q}
N 3780 210 3780 190 {lab=q}
N 3780 270 3780 350 {lab=qr}
N 3780 240 3790 240 {lab=vss}
N 3790 240 3790 295 {lab=vss}
N 3980 210 3980 190 {lab=q}
N 3980 270 3980 350 {lab=qr}
N 3980 240 3990 240 {lab=vdd}
N 3990 240 3990 295 {lab=vdd}
N 3780 310 3980 310 {lab=qr}
N 3780 410 3780 450 {lab=vref}
N 3780 380 3790 380 {lab=vss}
N 3790 380 3790 435 {lab=vss}
N 3980 410 3980 450 {lab=vref}
N 3980 380 3990 380 {lab=vdd}
N 3990 380 3990 435 {lab=vdd}
N 3780 450 3980 450 {lab=vref}
N 4180 210 4180 190 {lab=q}
N 4180 270 4180 330 {lab=out}
N 4180 240 4190 240 {lab=vss}
N 4190 240 4190 295 {lab=vss}
N 4380 210 4380 190 {lab=q}
N 4380 270 4380 330 {lab=out}
N 4380 240 4390 240 {lab=vdd}
N 4390 240 4390 295 {lab=vdd}
N 4580 210 4580 190 {lab=q}
N 4580 270 4580 330 {lab=out}
N 4580 240 4590 240 {lab=vss}
N 4590 240 4590 295 {lab=vss}
N 4780 210 4780 190 {lab=q}
N 4780 270 4780 330 {lab=out}
N 4780 240 4790 240 {lab=vdd}
N 4790 240 4790 295 {lab=vdd}
N 4180 330 5120 330 {lab=out}
N 5000 -20 5000 -340 {lab=x}
N 5000 -340 5080 -340 {lab=x}
N 5120 -370 5120 -440 {lab=vdd}
N 5120 -340 5130 -340 {lab=vdd}
N 5130 -340 5130 -440 {lab=vdd}
N 5120 -310 5120 390 {lab=out}
N 5120 450 5120 520 {lab=vss}
N 5120 420 5130 420 {lab=vss}
N 5130 420 5130 520 {lab=vss}
N 5120 100 5300 100 {lab=out}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=dl}
C {ipin.sym} -300 -200 0 0 {name=p2 lab=dr}
C {opin.sym} 5300 100 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=cal}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=cal_n}
C {ipin.sym} -300 -40 0 0 {name=p6 lab=pre}
C {ipin.sym} -300 0 0 0 {name=p7 lab=pre_n}
C {ipin.sym} -300 40 0 0 {name=p8 lab=pd}
C {ipin.sym} -300 120 0 0 {name=p9 lab=vbp}
C {iopin.sym} -300 200 0 1 {name=p10 lab=vref}
C {iopin.sym} -300 -440 0 1 {name=p11 lab=vdd}
C {iopin.sym} -300 520 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=MB1 w=10u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} -20 -340 0 0 {name=l1 lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MB2 w=2.5u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_wire.sym} 220 280 0 0 {name=l2 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=MB3 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 420 0 0 {name=l3 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -340 0 0 {name=MB4 w=10u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 740 -340 0 0 {name=l4 lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 420 0 0 {name=MB5 w=1.2u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_wire.sym} 780 0 1 0 {name=l5 lab=ncas}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -340 0 0 {name=MB6 w=4u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 420 0 0 {name=MB7 w=2.5u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1100 420 0 0 {name=l6 lab=nb}
C {lab_wire.sym} 1140 0 1 0 {name=l7 lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 1 {name=MIL w=10u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2320 0 0 1 {name=l17 lab=dl}
C {lab_wire.sym} 2320 70 0 0 {name=l18 lab=el}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MIR w=10u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2680 0 0 0 {name=l19 lab=dr}
C {lab_wire.sym} 2700 70 0 0 {name=l20 lab=er}
C {sg13g2_pr/rppd.sym} 2340 130 0 0 {name=RSL w=1u l=308u model=rppd spiceprefix=X body=vss b=0 m=1}
C {sg13g2_pr/rppd.sym} 2660 130 0 1 {name=RSR w=1u l=308u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 2440 200 0 0 {name=l21 lab=tail2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 420 0 0 {name=MT2 w=5u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2460 420 0 0 {name=l22 lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -340 0 0 {name=MPL w=28u l=5.6u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1880 -340 0 0 {name=l10 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -340 0 0 {name=MPR w=28u l=5.6u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3080 -340 0 0 {name=l23 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -160 0 0 {name=MPCL w=10u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1880 -160 0 0 {name=l11 lab=pcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -160 0 0 {name=MPCR w=10u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3080 -160 0 0 {name=l24 lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 120 0 0 {name=MNCL w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1880 120 0 0 {name=l12 lab=ncas}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 120 0 0 {name=MNCR w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3080 120 0 0 {name=l25 lab=ncas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 420 0 0 {name=MNL w=2u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1880 420 0 0 {name=l13 lab=ml}
C {lab_wire.sym} 2100 -250 0 0 {name=l14 lab=fl}
C {lab_wire.sym} 1920 -20 1 0 {name=l15 lab=ml}
C {lab_wire.sym} 1920 270 1 0 {name=l16 lab=sl}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 420 0 0 {name=MNR w=2u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3080 420 0 0 {name=l26 lab=ml}
C {lab_wire.sym} 2900 -250 0 0 {name=l27 lab=fr}
C {lab_wire.sym} 3120 270 1 0 {name=l28 lab=sr}
C {lab_wire.sym} 3280 -20 0 0 {name=l29 lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -340 0 0 {name=MXP w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3380 -340 0 0 {name=l30 lab=pd_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -340 0 0 {name=MXI1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 420 0 0 {name=MXI2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1460 40 0 0 {name=l8 lab=pd}
C {lab_pin.sym} 1560 40 0 1 {name=l9 lab=pd_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -340 0 0 {name=MO w=240u l=0.45u ng=16 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 420 0 0 {name=MS w=100u l=2u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 5080 420 0 0 {name=l51 lab=nb}
C {sg13g2_pr/rppd.sym} 3560 30 0 0 {name=RZ w=2u l=16u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_wire.sym} 3560 80 1 0 {name=l31 lab=m}
C {sg13g2_pr/cap_cmim.sym} 3560 130 0 0 {name=CC w=46u l=46u model=cap_cmim spiceprefix=X m=1}
C {lab_wire.sym} 3680 190 0 0 {name=l32 lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 240 0 0 {name=MQO1 w=10u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4140 240 0 0 {name=l43 lab=cal_n}
C {lab_pin.sym} 4190 295 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 240 2 1 {name=MQO2 w=20u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4340 240 0 0 {name=l45 lab=cal}
C {lab_pin.sym} 4390 295 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4560 240 0 0 {name=MQP1 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4540 240 0 0 {name=l47 lab=pre}
C {lab_pin.sym} 4590 295 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 240 2 1 {name=MQP2 w=8u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 4740 240 0 0 {name=l49 lab=pre_n}
C {lab_pin.sym} 4790 295 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 240 0 0 {name=MQR1 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3740 240 0 0 {name=l33 lab=cal}
C {lab_pin.sym} 3790 295 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 240 2 1 {name=MQR2 w=8u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3940 240 0 0 {name=l35 lab=cal_n}
C {lab_pin.sym} 3990 295 0 1 {name=l36 lab=vdd}
C {lab_wire.sym} 3900 310 0 0 {name=l37 lab=qr}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 380 0 0 {name=MQR3 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3740 380 0 0 {name=l38 lab=pre_n}
C {lab_pin.sym} 3790 435 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 380 2 1 {name=MQR4 w=8u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3940 380 0 0 {name=l40 lab=pre}
C {lab_pin.sym} 3990 435 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 3780 450 0 0 {name=l42 lab=vref}
C {lab_pin.sym} 780 470 0 1 {name=l52 lab=ncas_low}
C {sg13g2_pr/rppd.sym} 780 620 0 0 {name=RNC w=1u l=924u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 780 590 0 0 {name=l53 lab=ncas_low}
C {lab_pin.sym} 780 650 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1920 470 0 1 {name=l55 lab=msl}
C {sg13g2_pr/rppd.sym} 1920 620 0 0 {name=RML w=1u l=462u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 1920 590 0 0 {name=l56 lab=msl}
C {lab_pin.sym} 1920 650 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 3120 470 0 1 {name=l58 lab=msr}
C {sg13g2_pr/rppd.sym} 3120 620 0 0 {name=RMR w=1u l=462u model=rppd spiceprefix=X body=vss b=0 m=1}
C {lab_pin.sym} 3120 590 0 0 {name=l59 lab=msr}
C {lab_pin.sym} 3120 650 0 0 {name=l60 lab=vss}
