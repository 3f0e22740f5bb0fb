# islet_pair layout

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/layout
file mkdir $outdir
cd $outdir

load islet_pair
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

# A via between metal N and N+1, with landings of 0.4 um unless given
proc via {level x y {width 0.4} {height 0.4}} {
    set lower m$level
    set upper m[expr {$level + 1}]
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    rect $lower [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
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
    set bbox [box values]
    puts "place: $name at [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}] [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]"
    select clear
}

# Device geometry, from the generator's rules
# Every device keeps both gate contacts: with one, the generator pulls its
# guard ring in by 0.095 um and brings pSD too close to the gate ends.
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

# Floor plan
set xc 57.0
set ymt 10.3
set ypair 31.0
set ycas 55.0
set yarr [expr {$ycas + 27.25}]
set ytop [expr {$yarr + 14.45 + 4.0}]

# Tail, on the pair's axis
set mt_w 11.5
set mt_l 9
place MT sg13_hv_nmos $xc $ymt w $mt_w l $mt_l nf 2 guard 1 conn_gates 0
set mt_pad [expr {$ymt - [pad_y $mt_w]}]

# Input pair, ABBA ABBA with a dummy finger at each end
set pw 23
set pl 1.08
set pnf 18
place MPAIR sg13_hv_nmos $xc $ypair w $pw l $pl nf $pnf guard 1 conn_gates 0
set pair_top [expr {$ypair + [pad_y $pw]}]
set pair_bottom [expr {$ypair - [pad_y $pw]}]

# Cascodes, A B B A
set cw 10
set cl 0.45
set cas_dx 4.93
# The strips carry no Metal2, because the kit's generator puts it 0.1 um from
# the gate pads of short gates.
place MCL1 sg13_hv_nmos [expr {$xc - $cas_dx}] $ycas w $cw l $cl nf 2 guard 1 conn_gates 0 viasrc 0 viadrn 0
place MCR sg13_hv_nmos $xc $ycas w $cw l $cl nf 4 guard 1 conn_gates 0 viasrc 0 viadrn 0
place MCL2 sg13_hv_nmos [expr {$xc + $cas_dx}] $ycas w $cw l $cl nf 2 guard 1 conn_gates 0 viasrc 0 viadrn 0
set cas_pad [expr {$ycas + [pad_y $cw]}]

# Load array, 32 units and a dummy at each end
set rpitch 2.48
set rnx 34
place RLOAD rppd $xc $yarr w 2 l 26 nx $rnx bar 0 guard 1 vias 0
set xeast 102.5
set rtop [expr {$yarr + 13.24}]
set rbottom [expr {$yarr - 13.24}]

proc rx {q} {
    global xc rpitch
    return [expr {$xc + ($q + 1 - 16.5) * $rpitch}]
}

# Switches, each a PMOS over an NMOS in one column
# name nmos_w pmos_w nf outer_net inner_net nmos_gate pmos_gate
set switches {
    MSP  10 20 2 gp    inp   cal_n cal
    MRP   2  4 1 gp    vref  cal   cal_n
    MSN  10 20 2 gn    inn   cal_n cal
    MRN   2  4 1 gn    gnref cal   cal_n
    MRF   2  4 1 gnref vref  pre_n pre
    MFB   2  4 1 gn    out   pre   pre_n
}
set nmos_names {MSP MSP1 MRP MRP1 MSN MSN1 MRN MRN1 MRF MRN3 MFB MFB1}
set pmos_names {MSP MSP2 MRP MRP2 MSN MSN2 MRN MRN2 MRF MRN4 MFB MFB2}
set sl 0.45
set ynring 8.5
set ygn $pair_bottom
set ypring_top [expr {$ygn + 16.0}]

# Channel buses between the switch rows
set bus_y [dict create \
    inp   [expr {$ygn - 3.0}] \
    gp    [expr {$ygn - 2.0}] \
    vref  [expr {$ygn - 1.0}] \
    gn    $ygn \
    gnref [expr {$ygn + 1.0}] \
    inn   [expr {$ygn + 2.0}] \
    out   [expr {$ygn + 3.0}]]
set gate_bus_n [dict create cal 3.5 cal_n 4.5 pre 5.5 pre_n 6.5]
set gate_bus_p [dict create \
    cal   [expr {$ypring_top + 1.5}] \
    cal_n [expr {$ypring_top + 2.5}] \
    pre   [expr {$ypring_top + 3.5}] \
    pre_n [expr {$ypring_top + 4.5}]]
set port_x [dict create cal 0.6 cal_n 1.6 pre 2.6 pre_n 3.6]
set xvdd 4.6

set column 0
foreach {name nw pw_sw nf outer inner ngate pgate} $switches {
    set x [expr {7.0 + 6.0 * $column}]
    set nfinger [expr {$nw / double($nf)}]
    set pfinger [expr {$pw_sw / double($nf)}]
    set yn [expr {$ynring + [ring_y $nfinger]}]
    set yp [expr {$ypring_top - [ring_y $pfinger]}]
    set nname [dict get $nmos_names $name]
    set pname [dict get $pmos_names $name]
    place $nname sg13_hv_nmos $x $yn w $nfinger l $sl nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0
    place $pname sg13_hv_pmos $x $yp w $pfinger l $sl nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0

    # Join the drains and sources of both halves on Metal4, over the gate pads
    for {set index 0} {$index <= $nf} {incr index} {
        set xs [strip $x $nf $sl $index]
        stack $xs $yn 1 4
        stack $xs $yp 1 4
        vwire m4 $xs $yn $yp
        if {$nf == 2} {
            set net [expr {$index == 1 ? $inner : $outer}]
        } else {
            set net [expr {$index == 0 ? $outer : $inner}]
        }
        via 3 $xs [dict get $bus_y $net]
    }

    # Take the gates down and up to their buses
    set ynpad [expr {$yn - [pad_y $nfinger]}]
    set yppad [expr {$yp + [pad_y $pfinger]}]
    set padwidth [expr {$nf * [pitch $sl]}]
    vwire m2 $x [dict get $gate_bus_n $ngate] $ynpad $padwidth
    via 2 $x [dict get $gate_bus_n $ngate]
    vwire m2 $x $yppad [dict get $gate_bus_p $pgate] $padwidth
    via 2 $x [dict get $gate_bus_p $pgate]

    incr column
}
set xlast [expr {7.0 + 6.0 * ($column - 1)}]

# Join the switch guard rings in two rows, the NMOS row to the rail
hwire m1 $xvdd [expr {$xlast + 1.5}] $ypring_top 0.16
hwire m1 5.0 [expr {$xlast + 1.5}] $ynring 0.16
vwire m1 5.0 1.0 $ynring 0.6

# Draw the switch buses and their ports
foreach net {inp vref inn out gnref} {
    hwire m3 0.3 [expr {$xlast + 1.5}] [dict get $bus_y $net]
}
set xjog [expr {$xc - 16.0}]
hwire m3 4.5 $xjog [dict get $bus_y gp]
foreach net {cal cal_n pre pre_n} {
    set x [dict get $port_x $net]
    hwire m3 [expr {$x - 0.2}] [expr {$xlast + 0.5}] [dict get $gate_bus_n $net]
    hwire m3 [expr {$x - 0.2}] [expr {$xlast + 0.5}] [dict get $gate_bus_p $net]
    vwire m4 $x [dict get $gate_bus_n $net] [dict get $gate_bus_p $net]
    via 3 $x [dict get $gate_bus_n $net]
    via 3 $x [dict get $gate_bus_p $net]
    pin $net m4 $x [dict get $bus_y inp]
}
foreach net {inp inn vref out} {
    pin $net m3 0.5 [dict get $bus_y $net]
}

# Pair gates, A fingers on the top pads, B fingers on the bottom pads
set fingers_a {1 2 7 8 9 10 15 16}
set fingers_b {3 4 5 6 11 12 13 14}
hwire m3 $xjog [gate $xc $pnf $pl 16] $pair_top
foreach finger $fingers_a {
    via 2 [gate $xc $pnf $pl $finger] $pair_top
}
hwire m3 6.0 [gate $xc $pnf $pl 14] $pair_bottom
foreach finger $fingers_b {
    via 2 [gate $xc $pnf $pl $finger] $pair_bottom
}
vwire m4 $xjog [dict get $bus_y gp] $pair_top
via 3 $xjog [dict get $bus_y gp]
via 3 $xjog $pair_top

# Short the dummy fingers to the tail strips beside them
foreach {finger index} {0 0 17 18} {
    set xs [strip $xc $pnf $pl $index]
    set xg [gate $xc $pnf $pl $finger]
    rect m1 [expr {min($xs, $xg) - 0.15}] [expr {$pair_top - 0.45}] \
        [expr {max($xs, $xg) + 0.15}] $pair_top
}

# Strap the pair's tail, cl and cr strips
set ytail [expr {$ypair - 9.0}]
set ycr $ypair
set ycl [expr {$ypair + 9.0}]
foreach y [list $ytail $ycr $ycl] {
    hwire m3 [strip $xc $pnf $pl 0] [strip $xc $pnf $pl 18] $y 0.6
}
foreach index {0 1 3 5 7 9 11 13 15 17 18} {
    via 2 [strip $xc $pnf $pl $index] $ytail
}
foreach index {2 8 10 16} {
    via 2 [strip $xc $pnf $pl $index] $ycl
}
foreach index {4 6 12 14} {
    via 2 [strip $xc $pnf $pl $index] $ycr
}

# Tie the tail's sources to its ring and its drain up to the pair
foreach {index side} {0 -1 2 1} {
    set xs [strip $xc 2 $mt_l $index]
    set xr [expr {$xc + $side * [ring_x 2 $mt_l]}]
    rect m1 [expr {min($xs, $xr) - 0.15}] [expr {$ymt - 1.0}] [expr {max($xs, $xr) + 0.15}] [expr {$ymt + 1.0}]
}
stack $xc $ymt 2 4
vwire m4 $xc $ymt $ytail
via 3 $xc $ytail
hwire m3 [gate $xc 2 $mt_l 0] $xeast $mt_pad
foreach index {0 1} {
    via 2 [gate $xc 2 $mt_l $index] $mt_pad
}

# Strap the cascodes' sources and drains
set ycas_s [expr {$ycas - 3.0}]
set ycas_dl [expr {$ycas + 1.0}]
set ycas_dr [expr {$ycas + 3.0}]
foreach side {-1 1} {
    set x [expr {$xc + $side * $cas_dx}]
    hwire m3 [strip $x 2 $cl 0] [strip $x 2 $cl 2] $ycas_s 0.6
    stack [strip $x 2 $cl 0] $ycas_s 1 3
    stack [strip $x 2 $cl 2] $ycas_s 1 3
    stack [strip $x 2 $cl 1] $ycas_dl 1 3
    via 3 $x $ycas_s
    vwire m4 $x $ycl $ycas_s
    via 3 $x $ycl
    foreach index {0 1} {
        via 2 [gate $x 2 $cl $index] $cas_pad 0.6 0.29
    }
}
hwire m3 [strip $xc 4 $cl 0] [strip $xc 4 $cl 4] $ycas_s 0.6
foreach index {0 2 4} {
    stack [strip $xc 4 $cl $index] $ycas_s 1 3
}
foreach index {1 3} {
    stack [strip $xc 4 $cl $index] $ycas_dr 1 3
}
foreach index {0 1 2 3} {
    via 2 [gate $xc 4 $cl $index] $cas_pad 0.6 0.29
}
via 3 $xc $ycas_s
vwire m4 $xc $ycr $ycas_s
via 3 $xc $ycr
hwire m3 [strip [expr {$xc - $cas_dx}] 2 $cl 1] [strip [expr {$xc + $cas_dx}] 2 $cl 1] $ycas_dl 0.4
hwire m3 [gate [expr {$xc - $cas_dx}] 2 $cl 0] $xeast $cas_pad

# Widen the unused bottom gate pads of the cascodes to the minimum Metal2 area
foreach {x nf} [list [expr {$xc - $cas_dx}] 2 $xc 4 [expr {$xc + $cas_dx}] 2] {
    for {set index 0} {$index < $nf} {incr index} {
        set xg [gate $x $nf $cl $index]
        rect m2 [expr {$xg - 0.3}] [expr {$ycas - [pad_y $cw] - 0.145}] \
            [expr {$xg + 0.3}] [expr {$ycas - [pad_y $cw] + 0.145}]
    }
}

# Tie the guard rings together and to the rail
proc bar {x y1 y2} {
    vwire m1 $x $y1 $y2 0.6
}
bar [expr {$xc + 3.0}] 1.0 [expr {$ymt - [ring_y $mt_w]}]
bar [expr {$xc + 3.0}] [expr {$ymt + [ring_y $mt_w]}] [expr {$ypair - [ring_y $pw]}]
foreach x [list [expr {$xc - $cas_dx}] $xc [expr {$xc + $cas_dx}]] {
    bar $x [expr {$ypair + [ring_y $pw]}] [expr {$ycas - [ring_y $cw]}]
}
bar [expr {$xc + $cas_dx}] [expr {$ycas + [ring_y $cw]}] [expr {$yarr - 13.99}]

# Load strings: left units on even slots, right on odd, mirrored
set order_l {16 18 20 22 24 26 28 30 0 2 4 6 8 10 12 14}
set order_r {}
foreach q $order_l {
    lappend order_r [expr {31 - $q}]
}

# Tracks above and below the array, one set per side
# The two long links from the right half back to the left run on Metal5,
# 6 um apart, because they carry opposite signals at mid-string.
set track_top [dict create l [expr {$rtop + 1.6}] r [expr {$rtop + 2.6}]]
set track_bottom [dict create l [expr {$rbottom - 2.7}] r [expr {$rbottom - 3.7}]]
set track_jump [dict create l [expr {$rbottom - 1.7}] r [expr {$ycas + [ring_y $cw] + 1.0}]]

foreach side {l r} {
    set order [set order_$side]
    for {set unit 1} {$unit < 16} {incr unit} {
        set qa [lindex $order [expr {$unit - 1}]]
        set qb [lindex $order $unit]
        if {$unit % 2 == 1} {
            set y [dict get $track_top $side]
            set ypad $rtop
        } elseif {$unit == 8} {
            set y [dict get $track_jump $side]
            foreach q [list $qa $qb] {
                stack [rx $q] $rbottom 1 3
                vwire m3 [rx $q] $rbottom $y
                stack [rx $q] $y 3 5
            }
            hwire m5 [rx $qa] [rx $qb] $y 0.4
            continue
        } else {
            set y [dict get $track_bottom $side]
            set ypad $rbottom
        }
        foreach q [list $qa $qb] {
            stack [rx $q] $ypad 1 3
            vwire m3 [rx $q] $ypad $y
            via 2 [rx $q] $y
        }
        hwire m2 [rx $qa] [rx $qb] $y
    }
}

# Feed vdd to both strings at the centre, and to the switch wells
stack [rx 15] $rbottom 1 3
stack [rx 16] $rbottom 1 3
hwire m3 [rx 15] [rx 16] $rbottom
stack $xc $rbottom 3 5
hwire m5 0 $xc $rbottom 1.0
vwire m5 $xvdd $ypring_top $rbottom 1.0
stack $xvdd $ypring_top 1 5
pin vdd m5 0.5 $rbottom

# Take the taps out through the top edge
foreach {q net} {16 tapl 15 tapr} {
    vwire m3 [rx $q] $rtop $ytop
    pin $net m3 [rx $q] [expr {$ytop - 0.3}]
}

# Tie the string ends down to the cascode drains
foreach {q ycas_net} [list 14 $ycas_dl 17 $ycas_dr] {
    set x [rx $q]
    stack $x $rbottom 1 4
    vwire m4 $x $ycas_net $rbottom
    via 3 $x $ycas_net
}

# Drains out to the east edge, kept apart to hold their coupling down
set xdl [expr {$xc + $cas_dx + 2.5}]
set ydl_out [expr {$ycas - 5.5}]
hwire m3 [strip [expr {$xc + $cas_dx}] 2 $cl 1] $xdl $ycas_dl 0.4
via 3 $xdl $ycas_dl
vwire m4 $xdl $ydl_out $ycas_dl
via 3 $xdl $ydl_out
hwire m3 $xdl $xeast $ydl_out 0.4
pin dl m3 [expr {$xeast - 0.3}] $ydl_out
hwire m3 [strip $xc 4 $cl 1] $xeast $ycas_dr 0.4
pin dr m3 [expr {$xeast - 0.3}] $ycas_dr

# Tie the dummy resistors to the array's ring
foreach p {0 33} {
    set x [expr {$xc + ($p - 16.5) * $rpitch}]
    rect m1 [expr {$x - 0.3}] [expr {$rtop - 0.1}] [expr {$x + 0.3}] [expr {$yarr + 14.0}]
    rect m1 [expr {$x - 0.3}] [expr {$yarr - 14.0}] [expr {$x + 0.3}] [expr {$rbottom + 0.1}]
}

# Supply rail along the bottom
rect m1 0 0 $xeast 2.0

# Remaining ports
pin vss m1 1.0 1.0
pin vbn m3 [expr {$xeast - 0.3}] $mt_pad
pin vcasn m3 [expr {$xeast - 0.3}] $cas_pad

select top cell
puts "islet_pair: bbox [box values]"
catch {cellname delete "(UNNAMED)"}
writeall force
gds write islet_pair_magic.gds
puts "layout: done"
quit -noprompt
