# islet_comp layout

load islet_comp
units microns
snap internal
drc off

# Drawing helpers

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via from metal N to N+1 with a 0.3 um landing above. Below Metal3 the
# metal is already there, a strip or a pad, unless a landing is asked for.
proc via {level x y {below 0} {above 0.3}} {
    set upper m[expr {$level + 1}]
    if {$below == 0 && $level >= 3} {
        set below 0.3
    }
    if {$below > 0} {
        set half [expr {$below / 2.0}]
        rect m$level [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    }
    set half [expr {$above / 2.0}]
    rect $upper [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack from a Metal2 strip up to Metal4, with a Metal3 landing of the minimum area
proc up4 {x y} {
    via 2 $x $y 0 0.5
    via 3 $x $y 0 0.3
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Devices

# Place a generated device with its centre at x y and keep its geometry
proc place {name device x y w l args} {
    global dev
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name w $w l $l guard 1 {*}$args
    select cell $name
    set bbox [box values]
    set llx [expr {$x - ([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
    set lly [expr {$y - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]
    move to [grid $llx] [grid $lly]
    select clear
    set dev($name) [list $x $y $w $l]
}

proc geometry {name} {
    global dev
    return $dev($name)
}

# Source or drain strip of a one-finger device, side L or R
proc sx {name side} {
    lassign [geometry $name] x y w l
    set offset [expr {($l + 0.38) / 2.0}]
    return [expr {$side eq "L" ? $x - $offset : $x + $offset}]
}

# Ring line beside a one-finger device
proc rx {name side} {
    lassign [geometry $name] x y w l
    set offset [expr {($l + 0.38) / 2.0 + 0.51}]
    return [expr {$side eq "L" ? $x - $offset : $x + $offset}]
}

# Gate pad centre, top or bottom
proc pad {name side} {
    lassign [geometry $name] x y w l
    set offset [expr {$w / 2.0 + 0.22}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

proc xc {name} {
    return [lindex [geometry $name] 0]
}

proc yc {name} {
    return [lindex [geometry $name] 1]
}

# Tie a strip to the ring line beside it on Metal1
proc tie {name side} {
    set y [yc $name]
    rect m1 [sx $name $side] [expr {$y - 0.15}] [rx $name $side] [expr {$y + 0.15}]
}

# Widen the Metal2 of a short strip towards its ring to the minimum area
proc fatten {name side} {
    lassign [geometry $name] x y w l
    set xs [sx $name $side]
    set top [expr {$y + $w / 2.0 - 0.03}]
    set bottom [expr {$y - $w / 2.0 + 0.03}]
    if {$side eq "L"} {
        rect m2 [expr {$xs - 0.3}] $bottom [expr {$xs + 0.1}] $top
    } else {
        rect m2 [expr {$xs - 0.1}] $bottom [expr {$xs + 0.3}] $top
    }
}

# Lengthen a gate pad away from the device to the minimum Metal2 area
proc stretch {name side} {
    set x [xc $name]
    set y [pad $name $side]
    if {$side eq "top"} {
        rect m2 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.5}]
    } else {
        rect m2 [expr {$x - 0.115}] [expr {$y + 0.145}] [expr {$x + 0.115}] [expr {$y - 0.5}]
    }
}

# Run a gate pad out on Metal2 to y, at x if the pad is wide
proc stub {name side y {x ""}} {
    if {$x eq ""} {
        set x [xc $name]
    }
    set ypad [pad $name $side]
    set y1 [expr {$ypad + ($side eq "top" ? -0.145 : 0.145)}]
    set y2 [expr {$y + ($y > $ypad ? 0.145 : -0.145)}]
    rect m2 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Run a strip out on Metal2 to y, into the strip of a device far if given.
# The run is moved 15 nm away from the gate so that it clears the gate pad
# by the Metal2 space, and a joint of both widths where it leaves a strip
# keeps the two steps apart.
proc extend {name side y {far ""}} {
    lassign [geometry $name] x yd w l
    set shift [expr {$side eq "L" ? -0.015 : 0.015}]
    set xs [expr {[sx $name $side] + $shift}]
    set up [expr {$y > $yd}]
    set sign [expr {$up ? 1 : -1}]
    set end [expr {$yd + $sign * ($w / 2.0 - 0.03)}]
    joint [sx $name $side] $shift $end $sign
    if {$far ne ""} {
        lassign [geometry $far] xf yf wf
        set farend [expr {$yf - $sign * ($wf / 2.0 - 0.03)}]
        joint [sx $name $side] $shift $farend [expr {-$sign}]
        set y2 [expr {$farend + $sign * 0.3}]
    } else {
        set y2 [expr {$y + $sign * 0.145}]
    }
    rect m2 [expr {$xs - 0.1}] [expr {$end - $sign * 0.3}] [expr {$xs + 0.1}] $y2
    return $xs
}

proc joint {xs shift end sign} {
    rect m2 [expr {min($xs - 0.1, $xs + $shift - 0.1)}] [expr {$end - $sign * 0.3}] \
        [expr {max($xs + 0.1, $xs + $shift + 0.1)}] [expr {$end + $sign * 0.04}]
}

# Join the gates of a device below and a device above on Metal2
proc bridge {lower upper} {
    set x [xc $lower]
    rect m2 [expr {$x - 0.115}] [expr {[pad $lower top] - 0.145}] \
        [expr {$x + 0.115}] [expr {[pad $upper bot] + 0.145}]
}

# Join two neighbouring strips on Metal2 across their shared ring line
proc jumper {left right y} {
    rect m2 [expr {[sx $left R] - 0.1}] [expr {$y - 0.1}] [expr {[sx $right L] + 0.1}] [expr {$y + 0.1}]
}

# Metal3 track with Metal2 drops (via2) and Metal4 drops (via3)
proc track {y x1 x2 {drops2 {}} {drops3 {}}} {
    hwire m3 $x1 $x2 $y
    foreach x $drops2 {
        via 2 $x $y
    }
    foreach x $drops3 {
        via 3 $x $y
    }
}

# Floor plan
# Band A holds the preamplifier, the PMOS pair in its own well on the axis
# x = 0. Below it, rows alternate: R3 the loads and latch inputs, R4 the
# latch NMOS, R5 the latch PMOS and its reset devices, R6 and R7 the NMOS
# and PMOS of the set-reset latch with the down-shifter at the east end.
set ya 0.0
set topa 6.09
set y3t -4.89
set y4t -9.27
set y5t -13.25
set y6b -19.51
set y7t -21.31
set xwest -19.5
set xvdd -18.6
set xvss 16.2
set xcaln -19.2
set ytop 7.8
set ybottom -25.4

puts "layout: devices"

# Neighbours in a row share the ring line between them. A device with a
# neighbour to its west leaves that line's contacts to the neighbour (glc 0),
# because two rows of contacts at different pitches merge into bars.

# Input pair, dummy A B B A dummy in one strip
set pl 1.0
set ppitch [expr {$pl + 0.38}]
place MPAIR sg13_hv_pmos 0 $ya 5 $pl nf 6 conn_gates 0
proc ps {index} {
    global ppitch
    return [expr {($index - 3) * $ppitch}]
}
proc pg {index} {
    global ppitch
    return [expr {($index - 2.5) * $ppitch}]
}
set pairtop [expr {$ya + 2.72}]

# Tail and bias switches, in a vdd well of their own west of the pair
place MT sg13_hv_pmos -10.8 [expr {$topa - 4.59}] 8 4 viadrn 0 glc 0
place MBU sg13_hv_pmos -14.425 [expr {$topa - 0.84}] 0.5 0.45 viasrc 0 glc 0
place MBS sg13_hv_pmos -16.275 [expr {$topa - 1.09}] 1 0.45

# R3, diode loads and latch inputs
set y3 [expr {$y3t - 1.59}]
place M3 sg13_hv_nmos -10.1 $y3 2 8 viadrn 0
place M7 sg13_hv_nmos -2.7 $y3 2 4 viadrn 0 glc 0
place M8 sg13_hv_nmos 2.7 $y3 2 4 viasrc 0 glc 0
place M4 sg13_hv_nmos 10.1 $y3 2 8 viasrc 0 glc 0

# R4, latch NMOS and the inverters' NMOS
place M18 sg13_hv_nmos -2.775 [expr {$y4t - 0.84}] 0.5 0.45 viadrn 0
place M9 sg13_hv_nmos -0.925 [expr {$y4t - 1.09}] 1 0.45 glc 0
place M10 sg13_hv_nmos 0.925 [expr {$y4t - 1.09}] 1 0.45 glc 0
place M20 sg13_hv_nmos 2.775 [expr {$y4t - 0.84}] 0.5 0.45 viasrc 0 glc 0

# R5, latch PMOS, reset devices and the inverters' PMOS
place M17 sg13_hv_pmos -4.625 [expr {$y5t - 0.84}] 0.5 0.45 viadrn 0
place M13 sg13_hv_pmos -2.775 [expr {$y5t - 0.84}] 0.5 0.45 viadrn 0 glc 0
place M11 sg13_hv_pmos -0.925 [expr {$y5t - 1.09}] 1 0.45 viadrn 0 glc 0
place M12 sg13_hv_pmos 0.925 [expr {$y5t - 1.09}] 1 0.45 viasrc 0 glc 0
place M14 sg13_hv_pmos 2.775 [expr {$y5t - 0.84}] 0.5 0.45 viasrc 0 glc 0
place M19 sg13_hv_pmos 4.625 [expr {$y5t - 0.84}] 0.5 0.45 viasrc 0 glc 0

# R6, set-reset latch NMOS and the down-shifter's NMOS
set y6 [expr {$y6b + 0.84}]
place M26 sg13_hv_nmos -4.625 $y6 0.5 0.45 viadrn 0
place M25 sg13_hv_nmos -2.775 $y6 0.5 0.45 viasrc 0 glc 0
place M24 sg13_hv_nmos -0.925 $y6 0.5 0.45 viadrn 0 glc 0
place M29 sg13_hv_nmos 0.925 $y6 0.5 0.45 viasrc 0 glc 0
place M30 sg13_hv_nmos 2.775 $y6 0.5 0.45 viadrn 0 glc 0
place M32 sg13_hv_nmos 8.1 $y6 0.5 0.45 viadrn 0
place M34 sg13_hv_nmos 9.95 [expr {$y6b + 1.09}] 1 0.45 viasrc 0 glc 0

# R7, set-reset latch PMOS, and the down-shifter's PMOS in the vdd_logic well
set y7 [expr {$y7t - 1.34}]
place M21 sg13_hv_pmos -4.625 $y7 1.5 0.45 viadrn 0
place M22 sg13_hv_pmos -2.775 $y7 1.5 0.45 glc 0
place M23 sg13_hv_pmos -0.925 $y7 1.5 0.45 glc 0
place M28 sg13_hv_pmos 0.925 [expr {$y7t - 1.09}] 1 0.45 glc 0
place M27 sg13_hv_pmos 2.775 [expr {$y7t - 1.09}] 1 0.45 viasrc 0 glc 0
place M31 sg13_hv_pmos 8.1 [expr {$y7t - 1.59}] 2 0.45 viadrn 0
place M33 sg13_hv_pmos 9.95 [expr {$y7t - 1.59}] 2 0.45 viasrc 0 glc 0

puts "layout: preamplifier"

# Dummy fingers: gate and both strips on pa
rect m1 [expr {[ps 0] - 0.15}] [expr {$pairtop - 0.45}] [expr {[pg 0] + 0.15}] $pairtop
rect m1 [expr {[pg 5] - 0.15}] [expr {$pairtop - 0.45}] [expr {[ps 6] + 0.15}] $pairtop

# Drains and tail across the strip
set ypa [expr {$ya + 1.5}]
set ypb [expr {$ya - 1.5}]
track $ypa [ps 0] [ps 6] [list [ps 0] [ps 1] [ps 5] [ps 6]] [list [ps 1]]
track $ypb [ps 3] [ps 5] [list [ps 3]] [list [ps 5]]
track $ya [sx MT R] [ps 4] [list [sx MT R] [ps 2] [ps 4]]

# Tie the pair's well to the tail on the ring's west side
set xring [expr {[ps 0] - 0.51}]
rect m1 [expr {$xring - 0.15}] [expr {$ya - 0.3}] [expr {$xring + 0.15}] [expr {$ya + 0.3}]
via 1 $xring $ya 0 0.5
via 2 $xring $ya

# Gates: inp on the top pads of A, inn on the bottom pads of B
set yinp [expr {$ya + 3.69}]
set yinn [expr {$ya - 3.69}]
foreach index {1 4} {
    stub MPAIR top $yinp [pg $index]
}
foreach index {2 3} {
    stub MPAIR bot $yinn [pg $index]
}
track $yinp [pg 1] [pg 4] [list [pg 1] [pg 4]] {1.0}
track $yinn -1.0 [pg 3] [list [pg 2] [pg 3]] {-1.0}
vwire m4 1.0 $yinp $ytop
vwire m4 -1.0 $yinn $ytop

# Tail source and bias switches, one vdd well under all three
rect nwell [expr {[rx MBS L] - 0.77}] [expr {[yc MT] - 4.59 - 0.77}] [expr {[rx MT R] + 0.77}] [expr {$topa + 0.77}]
tie MT L
tie MBU R
jumper MBS MBU [yc MBU]
via 2 [sx MBU L] [yc MBU]
hwire m3 [sx MBU L] [xc MT] [yc MBU]
vwire m3 [xc MT] [yc MBU] [pad MT top]
via 2 [xc MT] [pad MT top]
stretch MBS bot
stretch MBU bot
set ycaln [expr {$topa + 0.6}]
set ycal [expr {$topa + 1.2}]
stub MBS top $ycaln
stub MBU top $ycal
track $ycaln $xwest [xc MBS] [list [xc MBS]] [list $xcaln]
track $ycal $xwest [xc MBU] [list [xc MBU]]
set yvbp [expr {[yc MBS] - 0.25}]
track $yvbp $xwest [sx MBS L] [list [sx MBS L]]

puts "layout: loads and latch inputs"

# pa and pb down to the loads and the latch inputs
set yload [expr {$y3t + 0.6}]
vwire m4 [ps 1] $yload $ypa
vwire m4 [ps 5] $yload $ypb
stub M3 top $yload -8.0
stub M7 top $yload -3.5
stub M8 top $yload 3.5
stub M4 top $yload 8.0
track $yload -8.0 [ps 1] {-8.0 -3.5} [list [ps 1]]
track $yload [ps 5] 8.0 {3.5 8.0} [list [ps 5]]

# Diode connections from the top pads to the inner strips
foreach {name side} {M3 R M4 L} {
    set xs [sx $name $side]
    set edge [expr {$side eq "R" ? $xs - 0.3 : $xs + 0.3}]
    rect m2 $edge [expr {[yc $name] + 0.87}] [expr {$xs + ($side eq "R" ? 0.1 : -0.1)}] [expr {[pad $name top] + 0.145}]
}

foreach {name side} {M3 L M7 L M8 R M4 R} {
    tie $name $side
}

# x1 and x2, latch inputs to the cross-coupled NMOS, round the unused top pads
set yx [expr {$y3t - 3.18 - 0.6}]
foreach {input side latch lside} {M7 R M9 L M8 L M10 R} {
    set xa [sx $input $side]
    set xb [sx $latch $lside]
    set ya1 [expr {[yc $input] - 0.6}]
    set yb1 [expr {[yc $latch] + 0.15}]
    via 2 $xa $ya1
    vwire m3 $xa $ya1 $yx
    hwire m3 $xa $xb $yx
    vwire m3 $xb $yx $yb1
    via 2 $xb $yb1
}

puts "layout: latch"

# Unused pads
foreach name {M9 M10 M18 M20 M13 M14} {
    stretch $name top
}
foreach name {M11 M12 M17 M19} {
    stretch $name bot
}

# Supply ties
foreach {name side} {M18 L M20 R M17 L M13 L M11 L M12 R M14 R M19 R} {
    tie $name $side
}

# Cross-coupled gates, each PMOS gate joined to the NMOS gate above it
bridge M11 M9
bridge M12 M10

# o1 and o2: drains in R5 on Metal3, up to R4 on Metal4
set ylatch [yc M13]
set yo [expr {[yc M9] - 0.15}]
foreach {reset trunk} [list M13 [sx M11 R] M14 [sx M12 L]] {
    set side [expr {$trunk < 0 ? "R" : "L"}]
    fatten $reset $side
    track $ylatch [sx $reset $side] $trunk [list [sx $reset $side] $trunk] [list $trunk]
    vwire m4 $trunk $ylatch $yo
    up4 $trunk $yo
}

# Crossings between R5 and R4. o2 runs high, and o1 runs high too until it
# drops under o2 to cross, so both pass the strobe pads and the inverter
# gates at the same height. The two nets have equal Metal2 lengths.
set yo1 [expr {$y5t + 0.6}]
set yo2 [expr {$y5t + 1.45}]
set xjog -1.45
stub M17 top $yo2
stub M18 bot $yo2
stub M19 top $yo2
stub M20 bot $yo2
track $yo2 [xc M17] $xjog [list [xc M17] [xc M18]]
vwire m3 $xjog $yo1 $yo2
track $yo1 $xjog [xc M12] [list [xc M12]] [list [sx M11 R]]
track $yo2 [xc M11] [xc M19] [list [xc M11] [xc M20] [xc M19]] [list [sx M12 L]]

puts "layout: inverters and strobe"

set ystrobe [expr {$y5t - 2.18 - 0.6}]
set ysn [expr {$ystrobe - 0.6}]
set ycaln2 [expr {$ysn - 0.6}]

# strobe on the bottom pads of the reset devices, down the axis to the
# south edge, so that it couples alike into o1 and o2
stub M13 bot $ystrobe
stub M14 bot $ystrobe
track $ystrobe [xc M13] [xc M14] [list [xc M13] [xc M14]] {0}
vwire m4 0 $ybottom $ystrobe

# sn and sp: inverter outputs down to the gates of the set-reset latch
fatten M18 R
fatten M20 L
set xsn [extend M17 R $ysn]
set xsp [extend M19 L $ysn]
up4 [sx M18 R] [yc M18]
up4 [sx M20 L] [yc M20]
vwire m4 [sx M18 R] $ysn [yc M18]
vwire m4 [sx M20 L] $ysn [yc M20]
stub M25 top $ysn
stub M29 top $ysn
track $ysn $xsn [sx M18 R] [list $xsn [xc M25]] [list [sx M18 R]]
stub M24 top [expr {[pad M24 top] + 0.4}]
track $ysn [xc M29] $xsp [list [xc M29] $xsp] [list [sx M20 L]]

# cal_n down the west side to the set-reset latch
vwire m4 $xcaln $ycaln2 $ycaln
stub M26 top $ycaln2
track $ycaln2 $xcaln [xc M26] [list [xc M26]] [list $xcaln]

# strobe_n has no device in the comparator
set xstroben -3.0
vwire m4 $xstroben $ybottom [expr {$ybottom + 1.0}]

puts "layout: set-reset latch and down-shifter"

foreach name {M25 M30 M32 M34} {
    stretch $name top
}
foreach name {M21 M22 M23 M28 M27 M31 M33} {
    stretch $name bot
}
foreach {lower upper} {M21 M26 M22 M25 M23 M24 M28 M29 M27 M30 M31 M32 M33 M34} {
    bridge $lower $upper
}
foreach {name side} {M26 L M25 R M24 L M29 R M30 L M32 L M34 R M21 L M27 R M31 L M33 R} {
    tie $name $side
}

# Series nodes n1, n2 and n3
jumper M21 M22 [yc M21]
jumper M22 M23 [yc M22]
jumper M28 M27 [yc M28]

# q and qb in R6
jumper M26 M25 $y6
track $y6 [rx M26 R] [sx M24 R] [list [rx M26 R] [sx M24 R]]
fatten M30 R
track $y6 [sx M29 L] [sx M30 R] [list [sx M29 L] [sx M30 R]]

# Drains of R7 up to R6
set xq [extend M23 R $y6 M24]
set xqb [extend M28 L $y6 M29]
set xql [extend M31 R $y6 M32]
set xcmp [extend M33 L $y6 M34]
extend M33 L $ybottom

# Gap tracks between R7 and R6
set yq [expr {$y7t + 0.6}]
set yqb [expr {$y7t + 1.2}]
track $yq $xq [xc M31] [list $xq [xc M27] [xc M31]]
track $yqb [xc M23] $xqb [list [xc M23] $xqb]
track $yqb $xql [xc M33] [list $xql [xc M33]]

puts "layout: supplies"

# vdd on the west, vss on the east, both on Metal1
vwire m1 $xvdd [yc M21] [yc MBS] 0.6
hwire m1 $xvdd [rx MBS L] [yc MBS] 0.4
hwire m1 $xvdd [rx M17 L] [yc M17] 0.4
hwire m1 $xvdd [rx M21 L] [yc M21] 0.4
vwire m1 $xvss [yc M26] $y3 0.6
hwire m1 [rx M4 R] $xvss $y3 0.4
hwire m1 [rx M20 R] $xvss [yc M20] 0.4
hwire m1 [rx M30 R] [rx M32 L] $y6b 0.3
hwire m1 [rx M34 R] $xvss [yc M26] 0.4

# vdd_logic down from the ring under the down-shifter
set yring [expr {[yc M31] - 1.59}]
vwire m1 [xc M31] $ybottom $yring 0.4

puts "layout: ports"
pin inp m4 1.0 [expr {$ytop - 0.2}]
pin inn m4 -1.0 [expr {$ytop - 0.2}]
pin cal_n m3 [expr {$xwest + 0.2}] $ycaln
pin cal m3 [expr {$xwest + 0.2}] $ycal
pin vbp m3 [expr {$xwest + 0.2}] $yvbp
pin strobe m4 0 [expr {$ybottom + 0.2}]
pin strobe_n m4 $xstroben [expr {$ybottom + 0.2}]
pin cmp m2 $xcmp [expr {$ybottom + 0.2}]
pin vdd_logic m1 [xc M31] [expr {$ybottom + 0.2}]
pin vdd m1 $xvdd [yc M17]
pin vss m1 $xvss [yc M20]

puts "layout: writing"
select top cell
puts "islet_comp: bbox [box values]"
catch {cellname delete "(UNNAMED)"}
writeall force
gds write islet_comp
puts "layout: done"
quit -noprompt
