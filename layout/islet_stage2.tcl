# islet_stage2 layout

load islet_stage2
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

proc hwire {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via {level x y {width 0.4} {height 0.4}} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    rect m$level [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    rect m[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Place a generated device with its centre at x y
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set bbox [box values]
    set llx [expr {$x - ([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
    set lly [expr {$y - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]
    move to [grid $llx] [grid $lly]
    select clear
}

# Device geometry, from the generator's rules
proc pitch {length} {
    return [expr {$length + 0.38}]
}

proc strip {x nf length index} {
    return [expr {$x + ($index - $nf / 2.0) * [pitch $length]}]
}

proc gate {x nf length index} {
    return [expr {$x + ($index - ($nf - 1) / 2.0) * [pitch $length]}]
}

proc ring_x {nf length} {
    return [expr {$nf * [pitch $length] / 2.0 + 0.51}]
}

proc ring_y {width} {
    return [expr {$width / 2.0 + 0.59}]
}

proc pad_y {width} {
    return [expr {$width / 2.0 + 0.22}]
}

# Checked wires
# Risers on Metal3 and tracks on Metal4 are kept in a list with their nets,
# and the script stops where two nets come closer than the wide-line space.
set wires {}

proc wire {layer net x1 y1 x2 y2} {
    global wires
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    foreach other $wires {
        lassign $other olayer onet ox1 oy1 ox2 oy2
        if {$olayer ne $layer || $onet eq $net} {
            continue
        }
        set dx [expr {max($ox1 - $x2, $x1 - $ox2)}]
        set dy [expr {max($oy1 - $y2, $y1 - $oy2)}]
        if {$dx < 0.25 && $dy < 0.25} {
            error "layout: $layer $net at ($x1 $y1 $x2 $y2) meets $onet at ($ox1 $oy1 $ox2 $oy2)"
        }
    }
    lappend wires [list $layer $net $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
}

# Rise on Metal3 from a Metal2 terminal at x y0 to the Metal4 track of net
proc riser {net x y0} {
    global track
    set y1 $track($net)
    via 2 $x $y0
    wire m3 $net [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
    via 3 $x $y1
    lappend ::reach($net) $x
}

# Draw every track from its first riser to its last
proc tracks {} {
    global track reach
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        wire m4 $net [expr {[lindex $xs 0] - 0.2}] [expr {$track($net) - 0.2}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$track($net) + 0.2}]
    }
}

# Tie an outer strip to the guard ring beside it
proc ring_tie {x y nf length width side} {
    set xs [strip $x $nf $length [expr {$side < 0 ? 0 : $nf}]]
    set xr [expr {$x + $side * [ring_x $nf $length]}]
    set reach [expr {min(1.0, $width / 2.0 - 0.1)}]
    rect m1 [expr {min($xs, $xr) - 0.15}] [expr {$y - $reach}] [expr {max($xs, $xr) + 0.15}] [expr {$y + $reach}]
}

# Short a dummy finger: its two strips and its top gate pad
proc dummy {x y nf length width finger} {
    set xa [strip $x $nf $length $finger]
    set xb [strip $x $nf $length [expr {$finger + 1}]]
    set xg [gate $x $nf $length $finger]
    set top [expr {$y + [pad_y $width]}]
    rect m1 [expr {$xa - 0.15}] [expr {$y - 0.15}] [expr {$xb + 0.15}] [expr {$y + 0.15}]
    if {$finger == 0} {
        rect m1 [expr {$xa - 0.15}] [expr {$top - 0.45}] [expr {$xa + 0.6}] $top
    } else {
        rect m1 [expr {$xb - 0.6}] [expr {$top - 0.45}] [expr {$xb + 0.15}] $top
    }
}

# Rise from a strip that the generator left without Metal2
proc strip_riser {net x y} {
    via 1 $x $y
    riser $net $x $y
}

# Short single-finger device with its drain on the left strip: the drain
# rises, the used gate pad is brought out on the source side and the unused
# one widened to the least Metal2 area.
proc short_device {x y drain gate below} {
    strip_riser $drain [strip $x 1 0.45 0] $y
    set ypad [expr {$below ? $y - [pad_y 1] : $y + [pad_y 1]}]
    set yfree [expr {$below ? $y + [pad_y 1] : $y - [pad_y 1]}]
    rect m2 [expr {$x - 0.115}] [expr {$ypad - 0.145}] [expr {$x + 0.75}] [expr {$ypad + 0.145}]
    rect m2 [expr {$x - 0.3}] [expr {$yfree - 0.145}] [expr {$x + 0.3}] [expr {$yfree + 0.145}]
    riser $gate [expr {$x + 0.55}] $ypad
}

# Floor plan
set yarr 25.0
set yn 55.0
set yp 81.0
set xarr 50.5
set yvdd 91.8
set ytop 92.6

# Middle channel between the device rows, lower channel above the resistors
set channel {dl dr sl sr nb ncas ml pd x pd_n out fl fr pcas}
foreach net $channel {
    set track($net) [expr {59.4 + 0.9 * [lsearch $channel $net]}]
}
# dr shares its height with sl, which lies farther east, so that dl and dr
# run 1.4 um apart instead of side by side
set track(dr) $track(sl)
array set track {el 48.4 er 49.4 tail2 48.4 msl 48.4 msr 49.4 ncas_low 48.4 vbp 89.6}

puts "layout: resistor array"
# Slots 1 to 24 hold RNC, 25 to 40 RSL and RSR, 41 to 64 RML and RMR in
# ABBA order, and the end slots are dummies. A unit is 38.25 um rather than
# a whole share of the schematic's length, because every unit adds two heads
# of 35 ohm, and the strings then simulate within 0.1 % of the schematic.
set unit_l 38.25
set rpitch 1.48
set rnx 66
place RARR rppd $xarr $yarr w 1 l $unit_l nx $rnx bar 0 guard 1 vias 0
set rtop [expr {$yarr + $unit_l / 2.0 + 0.28}]
set rbottom [expr {$yarr - $unit_l / 2.0 - 0.28}]
set rring [expr {$yarr + $unit_l / 2.0 + 1.0}]

proc rx {slot} {
    global xarr rpitch rnx
    return [expr {$xarr + ($slot - ($rnx - 1) / 2.0) * $rpitch}]
}

proc abba {first count side} {
    set slots {}
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {$index % 4 == 0 || $index % 4 == 3}]
        if {$left == ($side eq "a")} {
            lappend slots [expr {$first + $index}]
        }
    }
    return $slots
}

set rnc {}
for {set slot 1} {$slot <= 24} {incr slot} {
    lappend rnc $slot
}
set strings [list \
    ncas_low vss a $rnc \
    el tail2 a [lreverse [abba 25 16 a]] \
    er tail2 b [lreverse [abba 25 16 b]] \
    msl vss a [lreverse [abba 41 24 a]] \
    msr vss b [lreverse [abba 41 24 b]]]

set link_top [dict create a [expr {$rtop + 1.6}] b [expr {$rtop + 2.6}]]
set link_bottom [dict create a [expr {$rbottom - 1.6}] b [expr {$rbottom - 2.6}]]

proc to_ring {slot} {
    global rtop rring
    set x [rx $slot]
    rect m1 [expr {$x - 0.3}] [expr {$rtop - 0.1}] [expr {$x + 0.3}] [expr {$rring - 0.05}]
}

foreach {first last side slots} $strings {
    set count [llength $slots]
    for {set index 1} {$index < $count} {incr index} {
        set xa [rx [lindex $slots [expr {$index - 1}]]]
        set xb [rx [lindex $slots $index]]
        if {$index % 2 == 1} {
            set ypad $rbottom
            set y [dict get $link_bottom $side]
        } else {
            set ypad $rtop
            set y [dict get $link_top $side]
        }
        foreach x [list $xa $xb] {
            stack $x $ypad 1 3
            vwire m3 $x $ypad $y
            via 2 $x $y
        }
        hwire m2 $xa $xb $y
    }

    # String ends, both at the top
    foreach net [list $first $last] slot [list [lindex $slots 0] [lindex $slots end]] {
        if {$net eq "vss"} {
            to_ring $slot
        } else {
            stack [rx $slot] $rtop 1 2
            riser $net [rx $slot] $rtop
        }
    }
}
foreach slot [list 0 [expr {$rnx - 1}]] {
    to_ring $slot
    set x [rx $slot]
    rect m1 [expr {$x - 0.3}] [expr {$yarr - $unit_l / 2.0 - 0.95}] [expr {$x + 0.3}] [expr {$rbottom + 0.1}]
}

puts "layout: bias devices"
# Lower row, NMOS
place MB2 sg13_hv_nmos 2.3 $yn w 2.5 l 2 nf 1 guard 1
ring_tie 2.3 $yn 1 2 2.5 1
riser nb [strip 2.3 1 2 0] $yn
riser nb 2.3 [expr {$yn + [pad_y 2.5]}]

place MB3 sg13_hv_nmos 6.115 $yn w 1 l 0.45 nf 1 guard 1 viasrc 0 viadrn 0
ring_tie 6.115 $yn 1 0.45 1 1
short_device 6.115 $yn nb pd 0

place MB5 sg13_hv_nmos 11.2 $yn w 1.2 l 4 nf 1 guard 1
riser ncas [strip 11.2 1 4 0] $yn
riser ncas 11.2 [expr {$yn + [pad_y 1.2]}]
riser ncas_low [strip 11.2 1 4 1] $yn

place MB7 sg13_hv_nmos 16.6 $yn w 2.5 l 2 nf 1 guard 1
ring_tie 16.6 $yn 1 2 2.5 1
riser pcas [strip 16.6 1 2 0] $yn
riser nb 16.6 [expr {$yn + [pad_y 2.5]}]

place MXI2 sg13_hv_nmos 20.5 $yn w 1 l 0.45 nf 1 guard 1 viasrc 0 viadrn 0
ring_tie 20.5 $yn 1 0.45 1 1
short_device 20.5 $yn pd_n pd 0

# Upper row, PMOS
foreach {name x net} {MB1 5.7 nb MB4 16.8 ncas} {
    place $name sg13_hv_pmos $x $yp w 5 l 4 nf 2 guard 1 conn_gates 1 viasrc 0 viadrn 0
    ring_tie $x $yp 2 4 5 -1
    ring_tie $x $yp 2 4 5 1
    strip_riser $net $x $yp
    riser vbp [gate $x 2 4 0] [expr {$yp + [pad_y 5]}]
}

place MB6 sg13_hv_pmos 25.7 $yp w 4 l 4 nf 1 guard 1
ring_tie 25.7 $yp 1 4 4 1
riser pcas [strip 25.7 1 4 0] $yp
riser pcas 25.7 [expr {$yp - [pad_y 4]}]

puts "layout: folded cascode"
# Tail
set xmt2 50.0
place MT2 sg13_hv_nmos $xmt2 $yn w 5 l 2 nf 1 guard 1
ring_tie $xmt2 $yn 1 2 5 1
riser tail2 [strip $xmt2 1 2 0] $yn
riser nb $xmt2 [expr {$yn + [pad_y 5]}]

# Input pair, ABBA, one finger a ring with a dummy on its source side, so
# that no dummy loads the folding nodes
set island_x {55.36 60.14 64.92 69.7}
foreach x $island_x name {MILA MIRA MIRB MILB} side {l r r l} {
    place $name sg13_hv_nmos $x $yn w 5 l 1 nf 2 guard 1
    dummy $x $yn 2 1 5 0
    riser e$side [strip $x 2 1 1] $yn
    riser f$side [strip $x 2 1 2] $yn
    riser d$side [gate $x 2 1 1] [expr {$yn + [pad_y 5]}]
}

# Mirror, ABBA with its sources apart, gates joined on one Metal2 line so
# that the mirror node has a single riser
set mirror_x {76.3 80.7 85.1 89.5}
set yline [expr {$yn + [pad_y 1] + 0.58}]
foreach x $mirror_x name {MNL1 MNR1 MNR2 MNL2} side {l r r l} {
    place $name sg13_hv_nmos $x $yn w 1 l 2 nf 1 guard 1
    riser s$side [strip $x 1 2 0] $yn
    riser ms$side [strip $x 1 2 1] $yn
    rect m2 [expr {$x - 0.4}] [expr {$yn + [pad_y 1] - 0.145}] [expr {$x + 0.4}] [expr {$yline + 0.145}]
}
hwire m2 [lindex $mirror_x 0] [lindex $mirror_x end] $yline 0.29
riser ml [expr {([lindex $mirror_x 1] + [lindex $mirror_x 2]) / 2.0}] $yline

# NMOS cascodes under the PMOS ones
foreach {name x drain source} {MNCL 93.7 ml sl MNCR 98.8 x sr} {
    place $name sg13_hv_nmos $x $yn w 4 l 1 nf 1 guard 1
    riser $drain [strip $x 1 1 0] $yn
    riser $source [strip $x 1 1 1] $yn
    riser ncas $x [expr {$yn + [pad_y 4]}]
}

# Folding sources, AABBBBAA with the sources outward and a dummy at each
# end on vdd: vdd vdd fl vdd fr vdd fr vdd fl vdd vdd
set xmp 60.32
place MPLR sg13_hv_pmos $xmp $yp w 7 l 5.6 nf 10 guard 1
ring_tie $xmp $yp 10 5.6 7 -1
ring_tie $xmp $yp 10 5.6 7 1
dummy $xmp $yp 10 5.6 7 0
dummy $xmp $yp 10 5.6 7 9
riser fl [strip $xmp 10 5.6 2] $yp
riser fl [strip $xmp 10 5.6 8] $yp
riser fr [strip $xmp 10 5.6 4] $yp
riser fr [strip $xmp 10 5.6 6] $yp
for {set finger 1} {$finger <= 8} {incr finger} {
    riser vbp [gate $xmp 10 5.6 $finger] [expr {$yp + [pad_y 7]}]
}
set vdd_risers {}
foreach index {1 3 5 7 9} {
    lappend vdd_risers [strip $xmp 10 5.6 $index]
}

# PMOS cascodes
foreach {name x side drain} {MPCL 93.7 l ml MPCR 98.8 r x} {
    place $name sg13_hv_pmos $x $yp w 5 l 1 nf 2 guard 1 conn_gates 1 viasrc 0 viadrn 0
    strip_riser f$side [strip $x 2 1 0] $yp
    strip_riser f$side [strip $x 2 1 2] $yp
    strip_riser $drain $x $yp
    riser pcas [gate $x 2 1 0] [expr {$yp - [pad_y 5]}]
}

# Merge the wells of the PMOS row, which are all on vdd, so that no narrow
# gap remains between two of them
rect nwell 0.5 [expr {$yp - 1.86}] 116.0 [expr {$yp + 1.86}]

puts "layout: output stage"
# Power-down inverter and the clamp on x
place MXI1 sg13_hv_pmos 103.3 $yp w 1 l 0.45 nf 1 guard 1 viasrc 0 viadrn 0
ring_tie 103.3 $yp 1 0.45 1 1
short_device 103.3 $yp pd_n pd 1

place MXP sg13_hv_pmos 106.415 $yp w 1 l 0.45 nf 1 guard 1 viasrc 0 viadrn 0
ring_tie 106.415 $yp 1 0.45 1 1
short_device 106.415 $yp x pd_n 1

# Output device, sources even, drains odd
set xmo 115.5
place MO sg13_hv_pmos $xmo $yp w 15 l 0.45 nf 16 guard 1 conn_gates 1 viasrc 0 viadrn 0
ring_tie $xmo $yp 16 0.45 15 -1
ring_tie $xmo $yp 16 0.45 15 1
set yout_strap [expr {$yp - 3.0}]
set ysource [expr {$yp + 3.0}]
for {set index 0} {$index <= 16} {incr index} {
    set xs [strip $xmo 16 0.45 $index]
    if {$index % 2 == 0} {
        lappend vdd_risers $xs
        via 1 $xs $ysource
    } else {
        stack $xs $yout_strap 1 3
    }
}
set xout [expr {$xmo + [ring_x 16 0.45] + 0.9}]
hwire m3 [strip $xmo 16 0.45 1] $xout $yout_strap
riser out $xout $yout_strap
riser x [gate $xmo 16 0.45 0] [expr {$yp - [pad_y 15]}]

# Zero resistor with a dummy at each side, x at the top, m at the bottom
set xrz 106.0
set yrz 57.58
place RZ rppd $xrz $yrz w 2 l 16 nx 3 bar 0 guard 1 vias 0
set rz_top [expr {$yrz + 8.28}]
set rz_bottom [expr {$yrz - 8.28}]
stack $xrz $rz_top 1 2
riser x $xrz $rz_top
foreach x [list [expr {$xrz - 2.48}] [expr {$xrz + 2.48}]] {
    rect m1 [expr {$x - 0.5}] [expr {$rz_top - 0.1}] [expr {$x + 0.5}] [expr {$yrz + 8.95}]
    rect m1 [expr {$x - 0.5}] [expr {$yrz - 8.95}] [expr {$x + 0.5}] [expr {$rz_bottom + 0.1}]
}

# Sink, sources even, drains odd
set xms 121.3
place MS sg13_hv_nmos $xms $yn w 12.5 l 2 nf 8 guard 1 conn_gates 1 viasrc 0 viadrn 0
ring_tie $xms $yn 8 2 12.5 -1
ring_tie $xms $yn 8 2 12.5 1
set yms_out [expr {$yn + 3.0}]
set yms_vss [expr {$yn - 3.0}]
for {set index 0} {$index <= 8} {incr index} {
    set xs [strip $xms 8 2 $index]
    if {$index % 2 == 0} {
        stack $xs $yms_vss 1 3
    } else {
        stack $xs $yms_out 1 3
    }
}
hwire m3 [strip $xms 8 2 0] [strip $xms 8 2 8] $yms_vss
hwire m3 [strip $xms 8 2 1] [strip $xms 8 2 7] $yms_out
riser out [strip $xms 8 2 7] $yms_out
riser nb [gate $xms 8 2 0] [expr {$yn + [pad_y 12.5]}]

puts "layout: Miller capacitor"
# The capacitor hangs from its top-left corner, so a larger one grows out of
# the cell and its plate taps stay where they are.
set cc_side 46
set xcc 102.0
set ycc 47.7
set plate [expr {$cc_side + 1.2}]
place CC cap_cmim [expr {$xcc + $plate / 2.0}] [expr {$ycc - $plate / 2.0}] \
    w $cc_side l $cc_side wmax 80 lmax 80

# Top plate m: TopMetal1 tab up to a TopVia1 over the resistor's lower head
stack $xrz $rz_bottom 1 5
rect m5 [expr {$xrz - 0.6}] [expr {$rz_bottom - 0.6}] [expr {$xrz + 0.6}] [expr {$rz_bottom + 0.6}]
rect via5 [expr {$xrz - 0.31}] [expr {$rz_bottom - 0.31}] [expr {$xrz + 0.31}] [expr {$rz_bottom + 0.31}]
rect m6 [expr {$xrz - 1.0}] [expr {$ycc - 2.5}] [expr {$xrz + 1.0}] [expr {$rz_bottom + 1.0}]

# Bottom plate q: Metal5 tab up to a Via4 clear of the MIM edge
set xq 132.0
set yq_tab [expr {$ycc + 1.1}]
rect m5 [expr {$xq - 0.6}] [expr {$ycc - 1.0}] [expr {$xq + 0.6}] [expr {$yq_tab + 0.4}]
via 4 $xq $yq_tab

puts "layout: switches"
# Each switch is an NMOS below a PMOS in one column, with drains and sources
# joined on Metal4 over both and buses on Metal3 between the rows.
# name nmos_w pmos_w nf outer inner nmos_gate pmos_gate
set switches {
    MQO  10 20 2 out q  cal_n cal
    MQP   4  8 1 out q  pre   pre_n
    MQR   4  8 1 qr  q  cal   cal_n
    MQS   4  8 1 vref qr pre_n pre
}
set nmos_names {MQO MQO1 MQP MQP1 MQR MQR1 MQS MQR3}
set pmos_names {MQO MQO2 MQP MQP2 MQR MQR2 MQS MQR4}
set sl 0.45
set ynring 51.4
set ypring 87.3
set bus_y [dict create q 62.5 qr 64.3 vref 66.1 out $track(out)]
set gate_bus_n [dict create cal 48.3 cal_n 49.1 pre 49.9 pre_n 50.7]
set gate_bus_p [dict create cal 87.7 cal_n 88.5 pre 89.3 pre_n 90.1]
set port_x [dict create cal 152.0 cal_n 153.0 pre 154.0 pre_n 155.0]
set xright 155.6

set column 0
set ring_right [expr {$xms + [ring_x 8 2]}]
foreach {name nw pw nf outer inner ngate pgate} $switches {
    set x [expr {134.2 + 5.0 * $column}]
    set nfinger [expr {$nw / double($nf)}]
    set pfinger [expr {$pw / double($nf)}]
    set ysn [expr {$ynring + [ring_y $nfinger]}]
    set ysp [expr {$ypring - [ring_y $pfinger]}]
    place [dict get $nmos_names $name] sg13_hv_nmos $x $ysn w $nfinger l $sl nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0
    place [dict get $pmos_names $name] sg13_hv_pmos $x $ysp w $pfinger l $sl nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0

    for {set index 0} {$index <= $nf} {incr index} {
        set xs [strip $x $nf $sl $index]
        stack $xs $ysn 1 4
        stack $xs $ysp 1 4
        vwire m4 $xs $ysn $ysp
        if {$nf == 2} {
            set net [expr {$index == 1 ? $inner : $outer}]
        } else {
            set net [expr {$index == 0 ? $outer : $inner}]
        }
        via 3 $xs [dict get $bus_y $net]
    }

    set ynpad [expr {$ysn - [pad_y $nfinger]}]
    set yppad [expr {$ysp + [pad_y $pfinger]}]
    set padwidth [expr {$nf * [pitch $sl]}]
    vwire m2 $x [dict get $gate_bus_n $ngate] $ynpad $padwidth
    via 2 $x [dict get $gate_bus_n $ngate]
    vwire m2 $x $yppad [dict get $gate_bus_p $pgate] $padwidth
    via 2 $x [dict get $gate_bus_p $pgate]

    # Tie the NMOS ring to the ring on its left, the PMOS ring to the rail
    set left [expr {$x - [ring_x $nf $sl]}]
    rect m1 $ring_right [expr {$yn - 0.3}] $left [expr {$yn + 0.3}]
    set ring_right [expr {$x + [ring_x $nf $sl]}]
    rect m1 [expr {$x - 0.3}] [expr {$ysp + [ring_y $pfinger]}] [expr {$x + 0.3}] $yvdd
    incr column
}

# Switch buses and gate lines out to the east edge
set xbus 131.2
via 3 $xbus $track(out)
lappend reach(out) $xbus
foreach net {out vref} {
    hwire m3 $xbus $xright [dict get $bus_y $net]
    pin $net m3 [expr {$xright - 0.2}] [dict get $bus_y $net]
}
hwire m3 $xq [expr {134.2 + 15.0 + 0.5}] [dict get $bus_y q]
hwire m3 [expr {134.2 + 5.0 - 0.5}] [expr {134.2 + 15.0 + 0.5}] [dict get $bus_y qr]
vwire m4 $xq $yq_tab [dict get $bus_y q]
via 3 $xq [dict get $bus_y q]
foreach net {cal cal_n pre pre_n} {
    set x [dict get $port_x $net]
    hwire m3 133.0 [expr {$x + 0.2}] [dict get $gate_bus_n $net]
    hwire m3 133.0 [expr {$x + 0.2}] [dict get $gate_bus_p $net]
    vwire m4 $x [dict get $gate_bus_n $net] [dict get $gate_bus_p $net]
    via 3 $x [dict get $gate_bus_n $net]
    via 3 $x [dict get $gate_bus_p $net]
    pin $net m4 $x [expr {([dict get $gate_bus_n $net] + [dict get $gate_bus_p $net]) / 2.0}]
}

puts "layout: tracks and supplies"
# Input ports reach the west edge
foreach net {dl dr pd vbp} {
    lappend reach($net) 0.2
}
tracks
foreach net {dl dr pd vbp} {
    pin $net m4 0.3 $track($net)
}

# vdd rail on Metal1 and Metal3, with the source risers and the ring bars
rect m1 0 [expr {$yvdd - 0.8}] $xright $ytop
rect m3 0 [expr {$yvdd - 0.8}] $xright $ytop
for {set x 2.0} {$x < $xright} {set x [expr {$x + 10.0}]} {
    stack $x $yvdd 1 3
}
foreach xs $vdd_risers {
    via 2 $xs $ysource
    wire m3 vdd [expr {$xs - 0.2}] [expr {$ysource - 0.2}] [expr {$xs + 0.2}] $yvdd
}
foreach {x width} [list 5.7 5 16.8 5 25.7 4 $xmp 7 93.7 5 98.8 5 103.3 1 106.415 1 $xmo 15] {
    rect m1 [expr {$x - 0.3}] [expr {$yp + [ring_y $width]}] [expr {$x + 0.3}] $yvdd
}

# vss rail along the bottom, the array ring and the lower row tied to it
rect m1 0 0 $xright 1.5
foreach x {2.3 20.0 40.0 60.0 80.0 99.0} {
    rect m1 [expr {$x - 0.3}] 1.0 [expr {$x + 0.3}] [expr {$yarr - $unit_l / 2.0 - 0.95}]
}
foreach {x width} [list 2.3 2.5 6.115 1 11.2 1.2 16.6 2.5 20.5 1 $xmt2 5 55.36 5 60.14 5 64.92 5 69.7 5 \
        76.3 1 80.7 1 85.1 1 89.5 1 93.7 4 98.8 4] {
    rect m1 [expr {$x - 0.3}] [expr {$rring - 0.2}] [expr {$x + 0.3}] [expr {$yn - [ring_y $width]}]
}

# Right-hand rings joined along the lower row
rect m1 [expr {98.8 + [ring_x 1 1]}] [expr {$yn - 0.3}] [expr {$xrz - 3.9}] [expr {$yn + 0.3}]
rect m1 [expr {$xrz + 3.9}] [expr {$yn - 0.3}] [expr {$xms - 9.9}] [expr {$yn + 0.3}]

pin vdd m3 0.5 $yvdd
pin vss m1 0.5 0.75

select top cell
puts "islet_stage2: bbox [box values]"
catch {cellname delete "(UNNAMED)"}
writeall force
gds write islet_stage2_magic.gds
puts "layout: done"
quit -noprompt
