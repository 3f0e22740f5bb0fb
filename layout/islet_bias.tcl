# islet_bias layout

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/layout
file mkdir $outdir
cd $outdir

load islet_bias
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

proc hwire {layer x1 x2 y {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A cut of 0.2 um with its own landings, the lower one given
proc cut {level x y {lower_w 0.2} {lower_h 0.3} {upper_w 0.2} {upper_h 0.3}} {
    rect m$level [expr {$x - $lower_w / 2.0}] [expr {$y - $lower_h / 2.0}] \
        [expr {$x + $lower_w / 2.0}] [expr {$y + $lower_h / 2.0}]
    rect m[expr {$level + 1}] [expr {$x - $upper_w / 2.0}] [expr {$y - $upper_h / 2.0}] \
        [expr {$x + $upper_w / 2.0}] [expr {$y + $upper_h / 2.0}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Substrate tie strip with a contact row and Metal1 over it
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.12}] [expr {$middle - 0.08}] [expr {$x2 - 0.12}] [expr {$middle + 0.08}]
        rect m1 $x1 [expr {$middle - 0.15}] $x2 [expr {$middle + 0.15}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$middle - 0.08}] [expr {$y1 + 0.12}] [expr {$middle + 0.08}] [expr {$y2 - 0.12}]
        rect m1 [expr {$middle - 0.15}] $y1 [expr {$middle + 0.15}] $y2
    }
}

# Place a generated device with its lower-left corner at x y, return its size
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set bbox [box values]
    move to [grid $x] [grid $y]
    select clear
    return [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
}

# Terminals wait in their channel until the channel's tracks are known
set terminals [dict create]
proc terminal {channel net x y} {
    global terminals
    dict lappend terminals $channel [list $net $x $y]
}

# Transistor rows
# Every device has its own guard ring and both gate contacts. Each strip,
# gate and ring is taken up on Metal3 to a Metal2 track in the channel above
# its row. Gates shorter than 0.72 um get a Metal2 tongue for the minimum
# area, and strips narrower than 0.8 um a Metal2 tab on their outer side.
proc device_row {channel base x0 devices} {
    # Place every device first, so that each can then be raised to the top
    # of its row, where its stubs to the channel are shortest
    set x $x0
    set top $base
    set spots {}
    foreach entry $devices {
        lassign $entry name type width length strips gates body gap
        if {$gap eq ""} {
            set gap 0.8
        }
        set nf [llength $gates]
        set finger [expr {$width / double($nf)}]
        set extra {}
        if {[string match sg13_lv_* $type]} {
            set extra {viasrc 0 viadrn 0}
        }
        set x [expr {$x + $gap}]
        lassign [place $name $type $x $base w $finger l $length nf $nf guard 1 {*}$extra] sizex sizey
        lappend spots [list $x $sizex $sizey]
        set x [expr {$x + $sizex}]
        set top [expr {max($top, $base + $sizey)}]
    }
    set right $x

    foreach entry $devices spot $spots {
        lassign $entry name type width length strips gates body gap
        lassign $spot x sizex sizey
        set nf [llength $gates]
        set finger [expr {$width / double($nf)}]
        set low_voltage [string match sg13_lv_* $type]

        # Raise the device to the top of the row
        set y [grid [expr {$top - $sizey}]]
        select cell $name
        move to [grid $x] $y
        select clear
        set xc [expr {$x + $sizex / 2.0}]
        set yc [expr {$y + $sizey / 2.0}]

        set pitch [expr {$length + 0.38}]
        set pad [expr {$finger / 2.0 + 0.22}]
        set ring_x [expr {$xc - $nf * $pitch / 2.0 - 0.51}]
        set ring_right [expr {$xc + $nf * $pitch / 2.0 + 0.51}]
        set ring_y [expr {$yc + $finger / 2.0 + 0.59}]

        # Strips
        for {set index 0} {$index <= $nf} {incr index} {
            set net [lindex $strips $index]
            set xs [expr {$xc + ($index - $nf / 2.0) * $pitch}]
            if {$net eq "-"} {
                continue
            }
            if {$low_voltage} {
                # Thin-oxide strips sit too close to their gates for a
                # Metal3 line each: the source goes to the ring on Metal1,
                # the drain out past the ring on Metal2.
                if {$net eq $body} {
                    rect m1 [expr {$xs - 0.08}] [expr {$yc - 0.15}] [expr {$ring_right + 0.08}] [expr {$yc + 0.15}]
                } else {
                    set xout [expr {$ring_x - 0.45}]
                    cut 1 $xs $yc 0.2 0.3 0.3 0.2
                    hwire m2 [expr {$xs + 0.15}] [expr {$xout - 0.1}] $yc
                    cut 2 $xout $yc 0.3 0.2
                    terminal $channel $net $xout $yc
                }
                continue
            }
            if {$finger < 0.8} {
                set side [expr {$index == 0 ? -1 : 1}]
                rect m2 [expr {$xs - $side * 0.1}] [expr {$yc - 0.15}] [expr {$xs + $side * 0.4}] [expr {$yc + 0.15}]
            }
            cut 2 $xs $yc
            terminal $channel $net $xs $yc
        }

        # Gates, on the top contact
        for {set index 0} {$index < $nf} {incr index} {
            set xg [expr {$xc + ($index - ($nf - 1) / 2.0) * $pitch}]
            set net [lindex $gates $index]
            if {$length < 0.72} {
                rect m2 [expr {$xg - 0.115}] [expr {$yc + $pad - 0.145}] [expr {$xg + 0.115}] [expr {$yc + $pad + 0.485}]
                rect m2 [expr {$xg - 0.115}] [expr {$yc - $pad + 0.145}] [expr {$xg + 0.115}] [expr {$yc - $pad - 0.485}]
                set yg [expr {$yc + $pad + 0.33}]
            } else {
                set yg [expr {$yc + $pad}]
            }
            cut 2 $xg $yg 0.2 0.2
            terminal $channel $net $xg $yg
        }

        # Ring, at its upper left corner
        cut 1 $ring_x $ring_y 0.3 0.3 0.3 0.5
        rect m2 [expr {$ring_x - 0.15}] $ring_y [expr {$ring_x + 0.15}] [expr {$ring_y + 0.4}]
        cut 2 $ring_x [expr {$ring_y + 0.25}]
        terminal $channel $body $ring_x [expr {$ring_y + 0.25}]
    }
    return [list $right $top]
}

# Tracks of one channel, from its lowest y up
set track_pitch 0.5
set tracks [dict create]
proc channel {channel base} {
    global terminals tracks track_pitch
    set nets {}
    foreach item [dict get $terminals $channel] {
        set net [lindex $item 0]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    # Put sense on the lowest track with a free track above it. Its stubs
    # then cross no other track, and the start-up sees less of sense on
    # static nets.
    set y [expr {$base + 0.4}]
    if {"sense" in $nets} {
        dict set tracks $channel sense $y
        set y [expr {$y + 2 * $track_pitch}]
        set nets [lsearch -all -inline -exact -not $nets sense]
    }
    foreach net $nets {
        dict set tracks $channel $net $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y + 0.3}]
}

# Floor plan
set bank_x 0.0
set bank_channel_base 0.0

# Resistor bank
# Every long rppd is drawn as straight units in series, joined head to head
# on Metal1. Each unit is drawn 0.2 to 0.26 um shorter than an even split,
# so that the heads the split adds leave the extracted string at the
# schematic's resistance. LVS merges the series units.
set rs_unit 83.585
set rk_unit 83.74
set rv_unit 83.78
set rf_unit 42.0
set rpitch 0.98
set spitch 1.48

# Column positions, left to right
# RK stands at the east end, next to the spines, so that kick and limit
# reach the start-up devices over a short run.
set x [expr {$bank_x + 1.9}]
for {set index 0} {$index < 7} {incr index} {
    lappend rs_x $x
    set x [expr {$x + $spitch}]
}
set x [expr {$x - $spitch + 1.23}]
for {set index 0} {$index < 50} {incr index} {
    lappend rv_x $x
    set x [expr {$x + $rpitch}]
}
for {set index 0} {$index < 5} {incr index} {
    lappend rf_x $x
    set x [expr {$x + $rpitch}]
}
for {set index 0} {$index < 18} {incr index} {
    lappend rk_x $x
    set x [expr {$x + $rpitch}]
}
set bank_right [expr {$x - $rpitch + 1.65}]

# Heights: the two tiers of RF set the bank's height
set bank_bottom_channel_top 4.4
set ring_bottom [expr {$bank_bottom_channel_top + 0.4}]
set rf_gap 1.0
set bank_half [expr {$rf_unit + 0.43 + $rf_gap / 2.0}]
set bank_y [expr {$ring_bottom + 0.4 + 1.0 + $bank_half}]
set ring_top [expr {$bank_y + $bank_half + 1.0}]

proc head {centre length side} {
    return [expr {$centre + $side * ($length / 2.0 + 0.28)}]
}

# Place one group as an array of nx units, centred on x list and y
proc resistor_group {name width length xs y} {
    set nx [llength $xs]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set sizes [place $name rppd 0 0 w $width l $length nx $nx bar 0 guard 0 vias 0]
    set left [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0 - [lindex $sizes 0] / 2.0}]
    select cell $name
    move to [grid $left] [grid [expr {$y - [lindex $sizes 1] / 2.0}]]
    select clear
}

resistor_group RS 1 $rs_unit $rs_x $bank_y
resistor_group RK 0.5 $rk_unit $rk_x $bank_y
resistor_group RV 0.5 $rv_unit $rv_x $bank_y
set rf_low [expr {$bank_y - $rf_unit / 2.0 - 0.43 - $rf_gap / 2.0}]
set rf_high [expr {$bank_y + $rf_unit / 2.0 + 0.43 + $rf_gap / 2.0}]
resistor_group RFL 0.5 $rf_unit $rf_x $rf_low
resistor_group RFH 0.5 $rf_unit $rf_x $rf_high

# Head-to-head links on Metal1
proc link {xa xb y {width 0.3}} {
    rect m1 [expr {min($xa, $xb) - 0.23}] [expr {$y - $width / 2.0}] [expr {max($xa, $xb) + 0.23}] [expr {$y + $width / 2.0}]
}

# Head of a unit taken down or up to a track
proc tap {channel net x y} {
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
    cut 1 $x $y 0.2 0.2 0.3 0.5
    cut 2 $x $y 0.3 0.5 0.2 0.3
    terminal $channel $net $x $y
}

# Head tied to the ring
proc to_ring {x y ring} {
    rect m1 [expr {$x - 0.23}] [expr {min($y, $ring) - 0.15}] [expr {$x + 0.23}] [expr {max($y, $ring) + 0.15}]
}

# Serpentine of units from the bottom head of the first, or from its top head
proc serpentine {xs centre length {start bottom}} {
    set bottom [head $centre $length -1]
    set top [head $centre $length 1]
    if {$start eq "top"} {
        lassign [list $top $bottom] bottom top
    }
    for {set index 0} {$index < [llength $xs] - 1} {incr index} {
        set y [expr {$index % 2 == 0 ? $top : $bottom}]
        link [lindex $xs $index] [lindex $xs [expr {$index + 1}]] $y
    }
}

# RS, with a dummy at each end
set rs_units [lrange $rs_x 1 5]
serpentine $rs_units $bank_y $rs_unit
tap bank_low degen [lindex $rs_units 0] [head $bank_y $rs_unit -1]
to_ring [lindex $rs_units end] [head $bank_y $rs_unit 1] [expr {$ring_top + 0.2}]
foreach x [list [lindex $rs_x 0] [lindex $rs_x 6]] {
    to_ring $x [head $bank_y $rs_unit 1] [expr {$ring_top + 0.2}]
    to_ring $x [head $bank_y $rs_unit -1] [expr {$ring_bottom + 0.2}]
}

# RK, both ends up into the channel above the bank
serpentine $rk_x $bank_y $rk_unit top
tap bank_high limit [lindex $rk_x 0] [head $bank_y $rk_unit 1]
tap bank_high kick [lindex $rk_x end] [head $bank_y $rk_unit 1]

# RV, vcasn after the fourth segment
serpentine $rv_x $bank_y $rv_unit
tap bank_low slow_top [lindex $rv_x 0] [head $bank_y $rv_unit -1]
tap bank_low vcasn [lindex $rv_x 19] [head $bank_y $rv_unit -1]
to_ring [lindex $rv_x end] [head $bank_y $rv_unit -1] [expr {$ring_bottom + 0.2}]

# RF, up the first column, down the second and so on, vcasn after four units
for {set index 0} {$index < 5} {incr index} {
    set x [lindex $rf_x $index]
    link $x $x [head $rf_low $rf_unit 1]
    link $x $x [head $rf_high $rf_unit -1]
    rect m1 [expr {$x - 0.23}] [head $rf_low $rf_unit 1] [expr {$x + 0.23}] [head $rf_high $rf_unit -1]
    if {$index < 4} {
        set next [lindex $rf_x [expr {$index + 1}]]
        if {$index % 2 == 0} {
            link $x $next [head $rf_high $rf_unit 1]
        } else {
            link $x $next [head $rf_low $rf_unit -1]
        }
    }
}
tap bank_low fast_top [lindex $rf_x 0] [head $rf_low $rf_unit -1]
tap bank_low vcasn [lindex $rf_x 2] [head $rf_low $rf_unit -1]
tap bank_high fast_bottom [lindex $rf_x 4] [head $rf_high $rf_unit 1]

# Ring of the bank, tied to vss through the lower channel
set ring_left [expr {$bank_x + 0.2}]
ptap $ring_left $ring_bottom $bank_right [expr {$ring_bottom + 0.4}]
ptap $ring_left $ring_top $bank_right [expr {$ring_top + 0.4}]
ptap $ring_left $ring_bottom [expr {$ring_left + 0.4}] [expr {$ring_top + 0.4}]
ptap [expr {$bank_right - 0.4}] $ring_bottom $bank_right [expr {$ring_top + 0.4}]
set x [expr {$bank_right - 0.2}]
cut 1 $x [expr {$ring_bottom + 0.2}] 0.3 0.3 0.3 0.5
cut 2 $x [expr {$ring_bottom + 0.2}] 0.3 0.5 0.2 0.3
terminal bank_low vss $x [expr {$ring_bottom + 0.2}]

# Spines
# Nets that join channels run up the spine region between the bank and the
# transistors on Metal4, 0.8 um apart. The start-up nets take the east end,
# nearest their devices, with vdd among them for the capacitors.
set spine_nets {
    vss degen slow_top vcasn fast_top fast_bottom vbp vbn pd pd_n
    bias_ok vdd_logic limit kick vdd ready_b line_low pullup ready sense
}

# Core nets on straps of their own
# Each of core_n, core_p and drive runs up a Metal4 strap over its own
# devices instead of a spine, so its tracks end close to those devices.
# Their wiring sets how soon the core starts after a power-down.
set strap_nets {core_n core_p drive}
set spine_left [expr {$bank_right + 1.5}]
set spine_pitch 0.8
set index 0
foreach net $spine_nets {
    set spine_x($net) [expr {$spine_left + $index * $spine_pitch}]
    incr index
}
set mos_x [expr {$spine_left + $index * $spine_pitch + 1.0}]

# Transistor rows, each as name type width length strips gates body gap
set row_base [expr {$bank_bottom_channel_top + 1.0}]
set rows {
    core {
        {DN1 sg13_hv_nmos 1 4.5 {vss vss} {vss} vss}
        {MN2A sg13_hv_nmos 2 4.5 {degen core_p degen} {core_n core_n} vss}
        {MN1 sg13_hv_nmos 1 4.5 {core_n vss} {core_n} vss}
        {MN2B sg13_hv_nmos 2 4.5 {degen core_p degen} {core_n core_n} vss}
        {DN2 sg13_hv_nmos 1 4.5 {vss vss} {vss} vss}
    }
    mirror {
        {MB1 sg13_hv_nmos 4 4.5 {vss vbp vss vbp vss} {core_n core_n core_n core_n} vss}
        {MD2 sg13_hv_nmos 1 0.45 {core_n vss} {pd} vss}
        {MR2 sg13_hv_nmos 1 9 {replica vss} {replica} vss}
        {MR1 sg13_hv_nmos 1 1 {drive replica} {drive} vss}
    }
    core_p {
        {MP12 sg13_hv_pmos 14 4 {core_n core_n vdd core_p core_p} {core_n core_p core_p core_p} vdd}
        {MB2 sg13_hv_pmos 12.8 4 {vdd vbp vdd vbp vdd} {vbp vbp vbp vbp} vdd}
        {MD1 sg13_hv_pmos 1 0.45 {core_p vdd} {pd_n} vdd}
        {MD5 sg13_hv_pmos 1 0.45 {vbp vdd} {pd_n} vdd}
    }
    tail {
        {ML sg13_hv_nmos 4 9 {vss vbn vss} {vbn vbn} vss}
        {MF sg13_hv_nmos 4 1 {vbn vdd vbn vdd vbn} {drive drive drive drive} vss}
        {MD3 sg13_hv_nmos 2 0.45 {vbn vss} {pd} vss}
        {MD4 sg13_hv_nmos 1 0.45 {drive vss} {pd} vss}
        {MK2 sg13_hv_nmos 2 9 {line_low vss} {vbn} vss}
    }
    flag {
        {MS1 sg13_hv_nmos 4 1 {sense vss} {core_n} vss}
        {MS4 sg13_hv_nmos 0.5 1 {core_p kick} {sense} vss}
        {MV2 sg13_hv_nmos 1 0.45 {vcasn vss} {sense} vss}
        {MK56 sg13_hv_nmos 2 0.45 {vss ready vss} {sense line_low} vss}
        {MS8 sg13_hv_nmos 0.5 0.45 {limit vss} {pd_n} vss}
        {MK8 sg13_hv_nmos 1 0.45 {ready_b vss} {ready} vss}
        {MO2 sg13_hv_nmos 1 0.45 {ready_low vss} {ready} vss}
        {MO4 sg13_lv_nmos 0.5 0.13 {bias_ok vss} {ready_low} vss 2.5}
        {MO1 sg13_hv_pmos 2 0.45 {ready_low vdd_logic} {ready} vdd_logic 2.5}
        {MO3 sg13_lv_pmos 1 0.13 {bias_ok vdd_logic} {ready_low} vdd_logic 2.5}
        {MV56 sg13_hv_nmos 8 0.45 {fast_bottom - vss} {ready_b pd_n} vss 2.5}
    }
    start {
        {MS6 sg13_hv_pmos 0.5 1 {sense pullup} {vss} vdd}
        {MS5 sg13_hv_pmos 0.5 0.45 {sense vdd} {pd_n} vdd}
        {MK34 sg13_hv_pmos 4 0.45 {ready - vdd} {sense line_low} vdd}
        {MK7 sg13_hv_pmos 2 0.45 {ready_b vdd} {ready} vdd}
        {MV34 sg13_hv_pmos 16 0.45 {vdd - fast_top} {pd ready} vdd}
        {MD6 sg13_hv_pmos 0.5 0.45 {line_low vdd} {pd_n} vdd}
        {MK1 sg13_hv_pmos 3.35 4 {line_low vdd} {core_p} vdd}
        {MP3 sg13_hv_pmos 1.75 4 {drive vdd} {core_p} vdd}
        {MV1 sg13_hv_pmos 1 0.45 {slow_top vdd} {pd} vdd}
    }
    boost {
        {MB6 sg13_hv_pmos 2 0.45 {boost_high vdd} {ready} vdd}
        {MB5 sg13_hv_pmos 12.8 4 {boost_high vbp boost_high vbp boost_high} {vbp vbp vbp vbp} vdd}
        {MB3 sg13_hv_nmos 4 4.5 {boost_low vbp boost_low vbp boost_low} {vbn vbn vbn vbn} vss}
        {MB4 sg13_hv_nmos 1 0.45 {boost_low vss} {ready_b} vss}
    }
}
set mos_right $mos_x
set channel_bases {}
foreach {channel devices} $rows {
    lassign [device_row $channel $row_base $mos_x $devices] right top
    set mos_right [expr {max($mos_right, $right)}]
    set base [expr {$top + 0.4}]
    dict set channel_bases $channel $base
    set row_base [expr {[channel $channel $base] + 0.6}]
}
set mos_top $row_base
puts "rows: top $mos_top, right $mos_right"

# Bank channels, and the long pull-up MS2 above the bank
channel bank_low $bank_channel_base
set bank_high_base [expr {$ring_top + 0.8}]
set ms2_base [expr {[channel bank_high $bank_high_base] + 0.6}]
if {$mos_top > $bank_high_base} {
    error "layout: the transistor rows reach y $mos_top, into the channel above the bank"
}
lassign [device_row top $ms2_base $bank_x {{MS2 sg13_hv_pmos 0.5 150 {vdd pullup} {vss} vdd}}] right top
set top_base [expr {$top + 0.4}]
set cell_top [channel top $top_base]

# Check that every net found in more than one channel has a spine
set seen [dict create]
dict for {channel items} $terminals {
    foreach item $items {
        dict set seen [lindex $item 0] $channel 1
    }
}
dict for {net channels} $seen {
    if {[dict size $channels] > 1 && $net ni $spine_nets && $net ni $strap_nets} {
        error "layout: $net joins [dict keys $channels] but has no spine"
    }
}

# Place the core straps
# Each strap takes the x that adds the least track length over the channels
# it joins, at 0.55 um or more from the Metal3 stub of any other net that
# crosses one of its tracks, and 1 um or more from another strap.
proc strap_place {net} {
    global terminals tracks mos_x mos_right strap_x
    set spans {}
    dict for {channel items} $terminals {
        set xs {}
        foreach item $items {
            if {[lindex $item 0] eq $net} {
                lappend xs [lindex $item 1]
            }
        }
        if {[llength $xs] > 0} {
            set xs [lsort -real $xs]
            lappend spans [list $channel [lindex $xs 0] [lindex $xs end]]
        }
    }
    set best ""
    for {set x [expr {$mos_x + 0.5}]} {$x < $mos_right - 0.5} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach other [array names strap_x] {
            if {abs($strap_x($other) - $x) < 1.0} {
                set clear 0
            }
        }
        set cost 0.0
        foreach span $spans {
            lassign $span channel low high
            set yt [dict get $tracks $channel $net]
            set cost [expr {$cost + max(0.0, $low - $x) + max(0.0, $x - $high)}]
            foreach item [dict get $terminals $channel] {
                lassign $item other xo yo
                if {$other eq $net || abs($xo - $x) >= 0.55} {
                    continue
                }
                set yo_track [dict get $tracks $channel $other]
                if {min($yo, $yo_track) - 0.15 < $yt + 0.5 && max($yo, $yo_track) + 0.15 > $yt - 0.5} {
                    set clear 0
                }
            }
        }
        if {$clear && ($best eq "" || $cost < [lindex $best 1] - 1e-6)} {
            set best [list $x $cost]
        }
    }
    if {$best eq ""} {
        error "layout: no clear place for the $net strap"
    }
    set strap_x($net) [grid [lindex $best 0]]
    puts "strap $net: x $strap_x($net), [format %.1f [lindex $best 1]] um added to its tracks"
}
foreach net $strap_nets {
    strap_place $net
    set strap_low($net) {}
}

# Stubs and tracks, with each track taken to its spine or strap
foreach net $spine_nets {
    set spine_low($net) {}
}
dict for {channel items} $terminals {
    set span [dict create]
    foreach item $items {
        lassign $item net x y
        set yt [dict get $tracks $channel $net]
        vwire m3 $x [expr {min($y, $yt) - 0.15}] [expr {max($y, $yt) + 0.15}]
        cut 2 $x $yt 0.3 0.2 0.2 0.3
        dict lappend span $net $x
    }
    dict for {net xs} $span {
        set yt [dict get $tracks $channel $net]
        if {$net in $spine_nets} {
            lappend xs $spine_x($net)
            cut 2 $spine_x($net) $yt 0.3 0.2 0.3 0.5
            cut 3 $spine_x($net) $yt 0.3 0.5 0.3 0.3
            lappend spine_low($net) $yt
        }
        if {$net in $strap_nets} {
            lappend xs $strap_x($net)
            cut 2 $strap_x($net) $yt 0.3 0.2 0.3 0.5
            cut 3 $strap_x($net) $yt 0.3 0.5 0.3 0.3
            lappend strap_low($net) $yt
        }
        set xs [lsort -real $xs]

        # Keep a short track above the Metal2 minimum area (M2.d)
        set left [expr {[lindex $xs 0] - 0.15}]
        set right [expr {max([lindex $xs end] + 0.15, $left + 0.8)}]
        hwire m2 $left $right $yt
    }
}

# Start-up capacitors over the spine region
# The bottom plates (vdd) sit on the vdd spine, and each top plate is taken
# on TopMetal1 past its plate's edge and down to its own spine. Each plate
# lands within the span its spine already has, so the caps add no length
# to sense or pullup.
proc capacitor {name size y top_net} {
    global spine_x spine_low
    set plate [expr {$size + 1.2}]
    set left [expr {$spine_x(vdd) + 0.3 - $plate}]
    place $name cap_cmim $left $y w $size l $size
    set cx [expr {$left + $plate / 2.0}]
    set cy [expr {$y + $plate / 2.0}]
    foreach dy [list 0.3 [expr {$plate - 0.3}]] {
        cut 4 $spine_x(vdd) [expr {$y + $dy}] 0.3 0.3 0.3 0.3
        lappend spine_low(vdd) [expr {$y + $dy}]
    }
    set xt $spine_x($top_net)
    if {$xt < $left + $plate + 1.8} {
        error "layout: the $top_net spine is under $name"
    }
    rect m6 $cx [expr {$cy - 0.82}] [expr {$xt + 0.82}] [expr {$cy + 0.82}]
    rect m5 [expr {$xt - 0.65}] [expr {$cy - 2.0}] [expr {$xt + 0.65}] [expr {$cy + 0.65}]
    rect via5 [expr {$xt - 0.65}] [expr {$cy - 0.65}] [expr {$xt + 0.65}] [expr {$cy + 0.65}]
    cut 4 $xt [expr {$cy - 1.6}] 0.3 0.3 0.3 0.3
    lappend spine_low($top_net) [expr {$cy - 1.6}]
}
capacitor CS 3.2 [expr {[dict get $tracks flag sense] - 0.1}] sense
capacitor CP 8 [expr {[dict get $tracks start pullup] - 3.0}] pullup

# Spines and ports
set ports {pd_n pd vbn vcasn vbp bias_ok vdd vdd_logic vss}
foreach net $spine_nets {
    set ys [lsort -real $spine_low($net)]
    set low [expr {[lindex $ys 0] - 0.15}]
    set high [expr {[lindex $ys end] + 0.15}]
    if {$net in $ports} {
        set high [expr {$cell_top}]
        pin $net m4 $spine_x($net) [expr {$high - 0.2}]
    }
    vwire m4 $spine_x($net) $low $high 0.3
}

foreach net $strap_nets {
    set ys [lsort -real $strap_low($net)]
    vwire m4 $strap_x($net) [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] 0.3
}

select top cell
puts "islet_bias: bbox [box values]"
catch {cellname delete "(UNNAMED)"}
writeall force
gds write islet_bias_magic.gds
puts "layout: done"
quit -noprompt
