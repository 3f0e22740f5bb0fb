# islet_trim device list

pin in sign
pin in sign_n
for {set bit 0} {$bit < 7} {incr bit} {
    pin in b$bit
    pin in b${bit}_n
}
pin in half
pin in half_n
pin in vbn
pin in vcasn
pin inout tapl
pin inout tapr
pin inout dl
pin inout dr
pin inout vdd
pin inout vss

# Unit sinks, one instance a unit so that each draws its own mismatch
# Bits 0 to 3 feed the tap bus with 1, 2, 4 and 8 units and bits 4 to 6 the
# drain bus with 1, 2 and 4 units, so the weights run from 1 to 64 LSB.
set units {1 2 4 8 1 2 4}
for {set bit 0} {$bit < 7} {incr bit} {
    set count [lindex $units $bit]
    for {set unit 1} {$unit <= $count} {incr unit} {
        set note ""
        if {$bit == 0} {
            set note {72 um2 at gm/Id near 5 for 0.3 % sigma, 0.43 uA}
        }
        device MU${bit}_$unit nmos_hv [list d c$bit g vbn s vss b vss] {w=2u l=36u} $note
    }
    set wide [expr {2 * $count}]
    device MC$bit nmos_hv [list d s$bit g vcasn s c$bit b vss] "w=${wide}u l=1u" \
        [expr {$bit == 0 ? "cascode, holds the unit Vds fixed whichever way it is steered" : ""}]

    # Steer the bit to its bus, or to the supply while the bit is clear
    set bus [expr {$bit < 4 ? "tapbus" : "drainbus"}]
    device MON$bit pmos_hv [list d $bus g b${bit}_n s s$bit b vdd] {w=1u l=0.45u} \
        [expr {$bit == 0 ? "on with 3 V of gate drive, 3 kohm at most" : ""}]
    device MOFF$bit pmos_hv [list d vdd g b$bit s s$bit b vdd] {w=1u l=0.45u}
}

# Sign steering of both buses, sign high sinks from the right side
device MTR pmos_hv {d tapr g sign_n s tapbus b vdd} {w=2u l=0.45u} {carries up to 15 units}
device MTL pmos_hv {d tapl g sign s tapbus b vdd} {w=2u l=0.45u}
device MDR pmos_hv {d dr g sign_n s drainbus b vdd} {w=2u l=0.45u} {carries up to 7 units}
device MDL pmos_hv {d dl g sign s drainbus b vdd} {w=2u l=0.45u}

# Half sink, on in the magnitude search, on the side opposite the trim
device MUH nmos_hv {d ch g vbn s vss b vss} {w=1u l=36u} {half unit, 10 % is enough}
device MCH nmos_hv {d sh g vcasn s ch b vss} {w=1u l=1u}
device MHON pmos_hv {d halfbus g half_n s sh b vdd} {w=1u l=0.45u}
device MHOFF pmos_hv {d vdd g half s sh b vdd} {w=1u l=0.45u}
device MHL pmos_hv {d tapl g sign_n s halfbus b vdd} {w=1u l=0.45u}
device MHR pmos_hv {d tapr g sign s halfbus b vdd} {w=1u l=0.45u}
