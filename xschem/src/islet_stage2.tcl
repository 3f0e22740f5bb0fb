# islet_stage2 device list

pin in dl
pin in dr
pin out out
pin in cal
pin in cal_n
pin in pre
pin in pre_n
pin in pd
pin in vbp
pin inout vref
pin inout vdd
pin inout vss

# Local NMOS bias from the vbp line
device MB1 pmos_hv {d nb g vbp s vdd b vdd} {w=10u l=4u} {5 uA from the bias cell's reference}
device MB2 nmos_hv {d nb g nb s vss b vss} {w=2.5u l=2u} {diode of the local sink line}
device MB3 nmos_hv {d nb g pd s vss b vss} {w=1u l=0.45u} {holds the sink line low in power-down}

# Cascode gate voltages
device MB4 pmos_hv {d ncas g vbp s vdd b vdd} {w=10u l=4u}
device MB5 nmos_hv {d ncas g ncas s vss b vss} {w=1.2u l=4u} {one Vdsat above the mirror gate}
device MB6 pmos_hv {d pcas g pcas s vdd b vdd} {w=4u l=4u} {puts pcas 1.3 V below the supply}
device MB7 nmos_hv {d pcas g nb s vss b vss} {w=2.5u l=2u}

# Degenerated input pair, gm near 9 uS
device MIL nmos_hv {d fl g dl s el b vss} {w=10u l=1u} {gm about 130 uS at 5 uA before degeneration}
device MIR nmos_hv {d fr g dr s er b vss} {w=10u l=1u}
device RSL rppd {p el m tail2 body vss} {w=1u l=308u} {80 kohm, sets gm2 and with the pair loads the UGB}
device RSR rppd {p er m tail2 body vss} {w=1u l=308u}
device MT2 nmos_hv {d tail2 g nb s vss b vss} {w=5u l=2u} {10 uA}

# Folded cascode
device MPL pmos_hv {d fl g vbp s vdd b vdd} {w=20u l=4u} {10 uA, Vdsat under 0.35 V}
device MPR pmos_hv {d fr g vbp s vdd b vdd} {w=20u l=4u}
device MPCL pmos_hv {d ml g pcas s fl b vdd} {w=10u l=1u}
device MPCR pmos_hv {d x g pcas s fr b vdd} {w=10u l=1u}
device MNCL nmos_hv {d ml g ncas s sl b vss} {w=4u l=1u}
device MNCR nmos_hv {d x g ncas s sr b vss} {w=4u l=1u}
device MNL nmos_hv {d sl g ml s vss b vss} {w=4u l=4u} {wide-swing cascode mirror, 5 uA}
device MNR nmos_hv {d sr g ml s vss b vss} {w=4u l=4u}
device MXP pmos_hv {d x g pd_n s vdd b vdd} {w=1u l=0.45u} {turns the output device off in power-down}
device MXI1 pmos_hv {d pd_n g pd s vdd b vdd} {w=1u l=0.45u} {local inverter for the power-down clamp}
device MXI2 nmos_hv {d pd_n g pd s vss b vss} {w=1u l=0.45u}

# Class-A output
device MO pmos_hv {d out g x s vdd b vdd} {w=240u l=0.45u ng=16} {200 uA near weak inversion, gm about 2.4 mS for a 38 MHz pole at 10 pF}
device MS nmos_hv {d out g nb s vss b vss} {w=100u l=2u ng=8} {40 times the local diode}

# Miller compensation and its switch
# The switch sits on the output side of Cc, so its charge goes into a plate
# that is held by a low impedance, not into the high-impedance gate node x.
# In calibration the plate is held at vref, the operating level of out.
device RZ rppd {p x m m body vss} {w=4u l=4u} {about 300 ohm, with the switch near 1/gm of the output device}
device CC cmim {c0 m c1 q} {w=46u l=46u} {3.2 pF for a UGB near 6 MHz}
device MQO1 nmos_hv {d q g cal_n s out b vss} {w=10u l=0.45u} {closed in normal operation, part of the zero resistance}
device MQO2 pmos_hv {d q g cal s out b vdd} {w=20u l=0.45u}
device MQP1 nmos_hv {d q g pre s out b vss} {w=4u l=0.45u} {also closed during the preset, which runs as a follower}
device MQP2 pmos_hv {d q g pre_n s out b vdd} {w=8u l=0.45u}
device MQR1 nmos_hv {d q g cal s qr b vss} {w=4u l=0.45u} {holds the plate at vref while out integrates}
device MQR2 pmos_hv {d q g cal_n s qr b vdd} {w=8u l=0.45u}
device MQR3 nmos_hv {d qr g pre_n s vref b vss} {w=4u l=0.45u} {opens during the preset}
device MQR4 pmos_hv {d qr g pre s vref b vdd} {w=8u l=0.45u}
