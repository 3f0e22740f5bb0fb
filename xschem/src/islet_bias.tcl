# Bias cell

pin in pd_n
pin in pd
pin out vbn
pin out vcasn
pin out vbp
pin out bias_ok
pin inout vdd
pin inout vdd_logic
pin inout vss

# Constant-gm core
device MN1 nmos_hv {d core_n g core_n s vss b vss} {w=1u l=4.5u} {tail density, 1.7 uA}
device MN2 nmos_hv {d core_p g core_n s degen b vss} {w=4u l=4.5u ng=4} {four times MN1}
device RS rppd {p degen m vss body vss} {w=1u l=419u} {sets gm of MN1}
device MP1 pmos_hv {d core_n g core_p s vdd b vdd} {w=3.5u l=4u} {vbp density}
device MP2 pmos_hv {d core_p g core_p s vdd b vdd} {w=3.5u l=4u} {vbp density}

# Hold the core off in power-down
device MD1 pmos_hv {d core_p g pd_n s vdd b vdd} {w=1u l=0.45u} {power-down clamp}
device MD2 nmos_hv {d core_n g pd s vss b vss} {w=1u l=0.45u} {power-down clamp}

# Sensing start-up
# The pull-up is a long PMOS with its gate at vss, so it works before the core
# has any current. MS6 keeps its channel charge off the sense node, which it
# would otherwise drag below vss on a fast ramp. Power-down presets sense high
# with the kick switched off, so the kick starts as soon as pd_n rises.
# The long limiter's gate sits at vdd and a small switch under it takes pd_n:
# with pd_n on the long gate, its 50 um2 coupled the power-down edge into the
# kick node and drove it 1.7 V below vss.
device MS1 nmos_hv {d sense g core_n s vss b vss} {w=4u l=1u} {trips at a few % of the core current}
device MS2 pmos_hv {d pullup_low g vss s pullup b vdd} {w=0.5u l=150u} {0.3 uA, all the start-up draws while running}
device MS3 pmos_hv {d pullup g pd s vdd b vdd} {w=1u l=0.45u} {off in power-down}
device MS6 pmos_hv {d sense g vss s pullup_low b vdd} {w=0.5u l=1u} {cascode}
device CS cmim {c0 sense c1 vdd} {w=3.2u l=3.2u} {15 fF, sense follows a fast ramp}
device MS4 nmos_hv {d core_p g sense s kick b vss} {w=0.5u l=1u} {kick switch}
device MS7 nmos_hv {d kick g vdd s limit b vss} {w=0.5u l=100u} {limits the kick to about the core current}
device MS8 nmos_hv {d limit g pd_n s vss b vss} {w=0.5u l=0.45u} {no kick in power-down}
device MS5 pmos_hv {d sense g pd_n s vdd b vdd} {w=0.5u l=0.45u} {power-down preset}

# Follower drive for the vbn line
# MF sources current into the 9 pF line until it matches the replica MR1, and
# ML then sinks exactly what MF sources, so the line settles at core_n.
device MP3 pmos_hv {d drive g core_p s vdd b vdd} {w=1.75u l=4u} {half of MP1, 0.86 uA}
device MR1 nmos_hv {d drive g drive s replica b vss} {w=1u l=1u} {replica of one MF finger}
device MR2 nmos_hv {d replica g replica s vss b vss} {w=1u l=9u} {MN1 density at half the current}
device MF nmos_hv {d vdd g drive s vbn b vss} {w=4u l=1u ng=4} {four replicas, 3.4 uA}
device ML nmos_hv {d vbn g vbn s vss b vss} {w=4u l=9u ng=2} {twice MN1 for the 3.4 uA of MF}
device MD3 nmos_hv {d vbn g pd s vss b vss} {w=2u l=0.45u} {power-down clamp}
device MD4 nmos_hv {d drive g pd s vss b vss} {w=1u l=0.45u} {power-down clamp}

# PMOS gate line
device MB1 nmos_hv {d vbp g core_n s vss b vss} {w=4u l=4.5u ng=4} {four fingers of MN1, so the 1.6 pF line settles within 0.3 us of a wake}
device MB2 pmos_hv {d vbp g vbp s vdd b vdd} {w=12.8u l=4u ng=4} {2 uA per square, as the stage-2 sources}
device MD5 pmos_hv {d vbp g pd_n s vdd b vdd} {w=1u l=0.45u} {power-down clamp}

# Line current check
# MK1 sources 96 % of the core current against a copy of the line device, so
# line_low falls once the line carries more than that.
device MK1 pmos_hv {d line_low g core_p s vdd b vdd} {w=3.35u l=4u} {0.96 of MP1}
device MK2 nmos_hv {d line_low g vbn s vss b vss} {w=2u l=9u} {MN1 density on the line}
device MD6 pmos_hv {d line_low g pd_n s vdd b vdd} {w=0.5u l=0.45u} {not ready in power-down}

# Ready when the line is good and the core runs
device MK3 pmos_hv {d nor_mid g line_low s vdd b vdd} {w=2u l=0.45u} {}
device MK4 pmos_hv {d ready g sense s nor_mid b vdd} {w=2u l=0.45u} {}
device MK5 nmos_hv {d ready g line_low s vss b vss} {w=1u l=0.45u} {}
device MK6 nmos_hv {d ready g sense s vss b vss} {w=1u l=0.45u} {}
device MK7 pmos_hv {d ready_b g ready s vdd b vdd} {w=2u l=0.45u} {}
device MK8 nmos_hv {d ready_b g ready s vss b vss} {w=1u l=0.45u} {}

# Flag at the logic level
# Both stages sit on vdd_logic and the first takes the 3.3 V ready on thick
# oxide, so bias_ok stays low while vdd is absent.
device MO1 pmos_hv {d ready_low g ready s vdd_logic b vdd_logic} {w=2u l=0.45u} {}
device MO2 nmos_hv {d ready_low g ready s vss b vss} {w=1u l=0.45u} {}
device MO3 pmos_lv {d bias_ok g ready_low s vdd_logic b vdd_logic} {w=1u l=0.13u} {}
device MO4 nmos_lv {d bias_ok g ready_low s vss b vss} {w=0.5u l=0.13u} {}

# Cascode gate divider, 0.6 of vdd
device MV1 pmos_hv {d slow_top g pd s vdd b vdd} {w=1u l=0.45u} {off in power-down}
set net slow_top
for {set index 1} {$index <= 10} {incr index} {
    set next [expr {$index == 4 ? "vcasn" : ($index == 10 ? "vss" : "slow$index")}]
    device RV$index rppd [list p $net m $next body vss] {w=0.5u l=420u} {220 kohm unit, 1.5 uA}
    set net $next
}
device MV2 nmos_hv {d vcasn g pd s vss b vss} {w=1u l=0.45u} {power-down clamp}

# Fast divider while not ready
# A tenth of the slow divider's resistance speeds up the 3 pF line after a
# power-down and is switched off when ready rises.
device MV3 pmos_hv {d fast_mid g pd s vdd b vdd} {w=8u l=0.45u} {}
device MV4 pmos_hv {d fast_top g ready s fast_mid b vdd} {w=8u l=0.45u} {}
set net fast_top
for {set index 1} {$index <= 10} {incr index} {
    set next [expr {$index == 4 ? "vcasn" : ($index == 10 ? "fast_bottom" : "fast$index")}]
    device RF$index rppd [list p $net m $next body vss] {w=0.5u l=42u} {22 kohm unit, 15 uA}
    set net $next
}
device MV5 nmos_hv {d fast_bottom g ready_b s fast_low b vss} {w=4u l=0.45u} {}
device MV6 nmos_hv {d fast_low g pd_n s vss b vss} {w=4u l=0.45u} {}
