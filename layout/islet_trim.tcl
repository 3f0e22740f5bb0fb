# islet_trim layout

load islet_trim

# Paint and placement helpers, in um
proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Place a generated device with its centre at (x, y)
proc place {type name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# Via with both metals under it
proc via {layer x y {width 0.3} {height 0.3}} {
    set below [dict get {via1 metal1 via2 metal2 via3 metal3} $layer]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4} $layer]
    set x1 [expr {$x - $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    paint_box $below $x1 $y1 $x2 $y2
    paint_box $above $x1 $y1 $x2 $y2
    paint_box $layer $x1 $y1 $x2 $y2
}

# Substrate tie strip with a contact row and Metal1 over it
proc ptap {x1 y1 x2 y2} {
    paint_box hvpsd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        paint_box hvpsc [expr {$x1 + 0.12}] [expr {$middle - 0.08}] [expr {$x2 - 0.12}] [expr {$middle + 0.08}]
        paint_box metal1 $x1 [expr {$middle - 0.15}] $x2 [expr {$middle + 0.15}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        paint_box hvpsc [expr {$middle - 0.08}] [expr {$y1 + 0.12}] [expr {$middle + 0.08}] [expr {$y2 - 0.12}]
        paint_box metal1 [expr {$middle - 0.15}] $y1 [expr {$middle + 0.15}] $y2
    }
}

# Array geometry
# Rows 1 to 23 hold the 22 units and the half sink, rows 0 and 24 are dummies.
# A tie strip runs between every two rows, so each channel lies within 2 um of
# a substrate tie and every unit sees the same surroundings.
set pitch 3.74
set rows 25
set centre 12
set unitl 36.0
set ringx 21.34
set dummyx 19.8

# Slot of each unit by its distance from the centre row, so that every bit
# with an even count is mirrored about the centre. Bit 4 (16 LSB) takes the
# centre, bit 0 and the half sink the two rows beside it.
set order {3 2 6 3 1 5 3 2 6 3}
set slot($centre) 4
set slot([expr {$centre - 1}]) 0
set slot([expr {$centre + 1}]) half
set distance 2
foreach bit $order {
    set slot([expr {$centre - $distance}]) $bit
    set slot([expr {$centre + $distance}]) $bit
    incr distance
}

# Channel of each bit, one bus track and one cascode a channel
set channels {0 1 2 3 4 5 6 half}
foreach bit $channels {
    set track($bit) [expr {-17.0 + 4.0 * [lsearch $channels $bit]}]
}
set vbnx 15.0

puts "layout: unit array"
set count [dict create]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch}]

    # Place the side dummies, shorted to the tie strips
    place sg13_hv_nmos DL$row [expr {-$dummyx}] $y w 2 l 1
    place sg13_hv_nmos DR$row $dummyx $y w 2 l 1
    paint_box metal1 [expr {-$ringx + 0.05}] [expr {$y - 2.02}] -18.96 [expr {$y + 2.02}]
    paint_box metal1 18.34 [expr {$y - 2.02}] [expr {$ringx - 0.05}] [expr {$y + 2.02}]

    if {$row == 0 || $row == $rows - 1} {
        place sg13_hv_nmos DU$row 0 $y w 2 l $unitl
        paint_box metal1 -18.34 [expr {$y - 2.02}] 18.34 [expr {$y + 2.02}]
        continue
    }

    set bit $slot($row)
    dict incr count $bit
    set width [expr {$bit eq "half" ? 1 : 2}]
    set name [expr {$bit eq "half" ? "MUH" : "MU${bit}_[dict get $count $bit]"}]
    place sg13_hv_nmos $name 0 $y w $width l $unitl botc 0

    # Take the drain to its bit's track on Metal2, the source to the tie strips
    paint_box metal2 -18.29 [expr {$y - 0.15}] [expr {$track($bit) + 0.15}] [expr {$y + 0.15}]
    via via2 $track($bit) $y
    set top($bit) $y

    # Tie the gate to the vbn line on its upper strip
    via via2 $vbnx [expr {$y + $width / 2.0 + 0.22}] 0.3 0.29
}

puts "layout: tie strips and ring"
set ybottom -21.5
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {($row - 0.5) * $pitch}]
    ptap [expr {-$ringx}] [expr {$y - 0.2}] $ringx [expr {$y + 0.2}]
}
set ringtop [expr {($rows - 0.5) * $pitch + 0.2}]
set ringbottom [expr {$ybottom - 2.2}]
ptap [expr {-$ringx}] $ringbottom $ringx [expr {$ringbottom + 0.4}]
ptap [expr {-$ringx}] $ringbottom [expr {-$ringx + 0.4}] $ringtop
ptap [expr {$ringx - 0.4}] $ringbottom $ringx $ringtop

puts "layout: vbn line"
paint_box metal3 [expr {$vbnx - 0.15}] [expr {$pitch - 0.3}] [expr {$vbnx + 0.15}] $ringtop

puts "layout: cascodes"
# Cascodes stand on a common baseline, so one vcasn line meets every lower
# gate strip through a short Metal2 jumper. The baseline leaves room for a
# clamp above the tallest cascode.
set units {0 1 1 2 2 4 3 8 4 1 5 2 6 4 half 0.5}
set vcasny [expr {$ybottom - 1.0}]
foreach bit $channels {
    set width [expr {int(2 * [dict get $units $bit])}]
    set x [expr {$track($bit) + 0.69}]
    set name [expr {$bit eq "half" ? "MCH" : "MC$bit"}]
    place sg13_hv_nmos $name $x [expr {$ybottom + $width / 2.0}] w $width l 1

    # Join the source to the bit's track, which runs up into the array
    via via2 $track($bit) [expr {$ybottom + $width - 0.18}] 0.2 0.3
    paint_box metal3 [expr {$track($bit) - 0.15}] [expr {$ybottom + $width - 0.33}] \
        [expr {$track($bit) + 0.15}] [expr {$top($bit) + 0.15}]

    # Drop the gate to the vcasn line
    paint_box metal2 [expr {$x - 0.2}] [expr {$vcasny - 0.15}] [expr {$x + 0.2}] [expr {$ybottom - 0.075}]

    # Stand the clamp on the cascode, drain over the track and source on its upper gate strip
    set clampy [expr {$ybottom + $width + 1.5}]
    set xc $track($bit)
    place sg13_hv_nmos [expr {$bit eq "half" ? "MKH" : "MK$bit"}] [expr {$xc + 0.415}] $clampy w 1 l 0.45 botc 0
    via via2 $xc $clampy 0.2 0.3
    paint_box metal2 [expr {$xc - 0.1}] [expr {$clampy + 0.3}] [expr {$xc + 0.1}] [expr {$clampy + 0.77}]
    paint_box metal2 [expr {$xc - 0.1}] [expr {$clampy + 0.48}] [expr {$xc + 0.53}] [expr {$clampy + 0.77}]
    paint_box metal2 [expr {$xc + 0.73}] [expr {$ybottom + $width + 0.2}] [expr {$xc + 0.93}] [expr {$clampy - 0.4}]

    set drainx($bit) [expr {$track($bit) + 1.38}]
    via via2 $drainx($bit) [expr {$ybottom + 0.18}] 0.2 0.3
}
paint_box metal2 [expr {-$ringx}] [expr {$vcasny - 0.15}] [expr {$track(half) + 1.2}] [expr {$vcasny + 0.15}]

puts "layout: steering switches"
# Metal4 bus tracks between the cascodes and the switches
set busnets {tapbus drainbus halfbus tapl tapr dl dr}
foreach net $busnets {
    set bus($net) [expr {$ybottom - 3.0 - 0.8 * [lsearch $busnets $net]}]
    set span($net) {}
}
set welltop [expr {$ybottom - 8.4}]
set py [expr {$welltop - 3.3}]
set edge [expr {$py - 6.0}]

# Connect a switch terminal's stub up to a bus track on Metal3
proc tobus {net x y} {
    global bus span
    via via2 $x $y 0.2 0.3
    paint_box metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$bus($net) + 0.15}]
    via via3 $x $bus($net)
    lappend span($net) $x
}

# Bring a switch gate down to the lower edge on Metal2
proc gatedown {x y bottom} {
    paint_box metal2 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $y
}

# Place a pair of PMOS switches that share a source at x
# The upper gate strips are stretched on Metal2 to meet the minimum area.
proc pair {left right x width} {
    global py
    foreach name [list $left $right] side {-0.8 0.8} {
        place sg13_hv_pmos $name [expr {$x + $side}] $py w $width l 0.45
        paint_box metal2 [expr {$x + $side - 0.115}] [expr {$py + $width / 2.0 + 0.075}] \
            [expr {$x + $side + 0.115}] [expr {$py + $width / 2.0 + 0.765}]
    }
    paint_box metal2 [expr {$x - 0.485}] [expr {$py - 0.15}] [expr {$x + 0.485}] [expr {$py + 0.15}]
    via via2 $x $py
}

set buses {0 tapbus 1 tapbus 2 tapbus 3 tapbus 4 drainbus 5 drainbus 6 drainbus half halfbus}
foreach bit $channels {
    set x $drainx($bit)
    if {$bit eq "half"} {
        pair MHOFF MHON $x 1
        set offgate half
        set ongate half_n
    } else {
        pair MOFF$bit MON$bit $x 1
        set offgate b$bit
        set ongate b${bit}_n
    }

    # Bring the cascode drain down to the shared source
    paint_box metal3 [expr {$x - 0.15}] [expr {$py - 0.15}] [expr {$x + 0.15}] [expr {$ybottom + 0.33}]

    # Tie the off switch drain to the n-tap strip
    paint_box metal1 [expr {$x - 1.75}] [expr {$py - 0.43}] [expr {$x - 1.065}] [expr {$py + 0.43}]
    paint_box metal1 [expr {$x - 1.75}] [expr {$py - 0.15}] [expr {$x - 1.45}] [expr {$welltop - 1.15}]

    # Take the on switch drain to its bus
    tobus [dict get $buses $bit] [expr {$x + 1.215}] [expr {$py + 0.32}]

    gatedown [expr {$x - 0.8}] [expr {$py - 0.575}] $edge
    gatedown [expr {$x + 0.8}] [expr {$py - 0.575}] $edge
    pin $offgate metal2 [expr {$x - 0.915}] $edge [expr {$x - 0.685}] [expr {$edge + 0.5}]
    pin $ongate metal2 [expr {$x + 0.685}] $edge [expr {$x + 0.915}] [expr {$edge + 0.5}]
}

# Sign switches, sign high steers both buses to the right side
set signx [expr {$drainx(half) + 4.0}]
set signy [expr {$edge + 1.5}]
set signny [expr {$edge + 2.5}]
set signlist {}
set signnlist {}
foreach {left right source leftout rightout leftgate width} {
    MTL MTR tapbus tapl tapr sign 2
    MDL MDR drainbus dl dr sign 2
    MHL MHR halfbus tapl tapr sign_n 1
} {
    pair $left $right $signx $width
    tobus $source $signx $py
    tobus $leftout [expr {$signx - 1.215}] [expr {$py + $width / 2.0 - 0.18}]
    tobus $rightout [expr {$signx + 1.215}] [expr {$py + $width / 2.0 - 0.18}]
    set gatey [expr {$py - $width / 2.0 - 0.075}]
    if {$leftgate eq "sign"} {
        lappend signlist [expr {$signx - 0.8}] $gatey
        lappend signnlist [expr {$signx + 0.8}] $gatey
    } else {
        lappend signnlist [expr {$signx - 0.8}] $gatey
        lappend signlist [expr {$signx + 0.8}] $gatey
    }
    set lastx $signx
    set signx [expr {$signx + 4.0}]
}

# Join each sign net's gates on a Metal3 line, the first gate reaching the edge
foreach {net liney gates} [list sign $signy $signlist sign_n $signny $signnlist] {
    set first [lindex $gates 0]
    foreach {x y} $gates {
        if {$x == $first} {
            gatedown $x $y $edge
            pin $net metal2 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] [expr {$edge + 0.5}]
        } else {
            gatedown $x $y [expr {$liney - 0.15}]
        }
        via via2 $x $liney 0.2 0.3
    }
    set xs [lsort -real [lmap {x y} $gates {set x}]]
    paint_box metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$liney - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$liney + 0.15}]
}

# Draw the bus tracks, the outputs reaching the right edge
set right [expr {$lastx + 2.6}]
foreach net $busnets {
    set xs [lsort -real $span($net)]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    if {$net in {tapl tapr dl dr}} {
        set x2 $right
        pin $net metal4 [expr {$right - 0.5}] [expr {$bus($net) - 0.15}] $right [expr {$bus($net) + 0.15}]
    } else {
        set x2 [expr {[lindex $xs end] + 0.15}]
    }
    paint_box metal4 $x1 [expr {$bus($net) - 0.15}] $x2 [expr {$bus($net) + 0.15}]
}

puts "layout: n-well and n-tap strip"
set wellleft [expr {$drainx(0) - 2.4}]
paint_box nwell $wellleft [expr {$py - 2.0}] [expr {$right - 0.4}] $welltop
paint_box hvnsd [expr {$wellleft + 1.0}] [expr {$welltop - 1.6}] [expr {$right - 1.4}] [expr {$welltop - 1.0}]
paint_box hvnsc [expr {$wellleft + 1.12}] [expr {$welltop - 1.38}] [expr {$right - 1.52}] [expr {$welltop - 1.22}]
paint_box metal1 [expr {-$ringx}] [expr {$welltop - 1.45}] [expr {$right - 1.4}] [expr {$welltop - 1.15}]

puts "layout: ports"
pin vbn metal3 [expr {$vbnx - 0.15}] [expr {$ringtop - 0.5}] [expr {$vbnx + 0.15}] $ringtop
pin vcasn metal2 [expr {-$ringx}] [expr {$vcasny - 0.15}] [expr {-$ringx + 0.5}] [expr {$vcasny + 0.15}]
pin vss metal1 [expr {-$ringx + 0.05}] [expr {$ringbottom + 1.0}] [expr {-$ringx + 0.35}] [expr {$ringbottom + 3.0}]
pin vdd metal1 [expr {-$ringx}] [expr {$welltop - 1.45}] [expr {-$ringx + 0.5}] [expr {$welltop - 1.15}]

puts "layout: writing"
select top cell
writeall force
gds write islet_trim
puts "layout: done"
quit -noprompt
