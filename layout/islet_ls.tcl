# islet_ls layout

load islet_ls
units microns
snap internal
drc off

# Drawing helpers, in um

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc vline {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# A contact of the given type over a box centred at x y
proc cut {layer x y {width 0.2} {height 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Vias from metal1 up to metal5, on landings long enough for the minimum area
proc stack {x y from to} {
    foreach level {1 2 3 4} {
        if {$level >= $from && $level < $to} {
            cut via$level $x $y 0.3 0.3
            cut metal[expr {$level + 1}] $x $y 0.3 0.6
        }
    }
}

proc pin {name layer x y} {
    cut $layer $x $y 0.2 0.2
    label $name c $layer
    port make
}

# Place a generated device with its own origin at x y
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}

# Substrate and well tie strips, 0.4 um high, with Metal1 over them
proc tie {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
}

# Floor plan
# NMOS diffusions end at a common top edge and PMOS diffusions start at a
# common bottom edge, so the gate pads face the tracks between the rows.
# The generator centres a device's diffusion 0.095 um off its origin, away
# from the gate contact.
set ntop 5.2
set pbottom 10.5
set npad [expr {$ntop + 0.22}]
set ppad [expr {$pbottom - 0.22}]
set right 26.5
set top 14.2
set railv 13.2

proc nmos {name x w l nf args} {
    global ntop
    place $name sg13_hv_nmos $x [expr {$ntop - $w / 2.0 + 0.095}] \
        w $w l $l nf $nf botc 0 {*}$args
}

proc pmos {name x w l nf args} {
    global pbottom
    place $name sg13_hv_pmos $x [expr {$pbottom + $w / 2.0 - 0.095}] \
        w $w l $l nf $nf topc 0 {*}$args
}

# Strip centre of a device of one finger, left or right
proc strip {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.19)}]
}

# Tracks between the rows, NMOS side then PMOS side
set track_in 6.0
set track_inb 6.7
set track_x 7.4
set track_xb 8.1
set upper_xb 8.9
set upper_x 9.6

# Columns
set c1 1.5
set c2 6.4
set c3 8.9
set c4 11.9
set c5 14.6
set c6 16.6
set link_x 18.0
set link_xb 18.6

puts "layout: devices"
# Input inverter on the logic supply, in a well of its own
nmos MIN $c1 1 0.45 1
pmos MIP $c1 2 0.45 1

# Pull-downs of two fingers, drain in the middle
# The generator's Metal2 on the strips would sit too close to the gate bar
nmos MN1 $c2 4 0.45 2 conn_gates 1 viasrc 0 viadrn 0
nmos MN2 $c3 4 0.45 2 conn_gates 1 viasrc 0 viadrn 0
foreach x [list $c2 $c3] {
    cut via1 $x 3.2
    rect metal2 [expr {$x - 0.1}] 2.8 [expr {$x + 0.1}] 3.6
}

# Cross-coupled loads and the keeper
pmos MP1 $c2 1 1 1
pmos MP2 $c3 0.5 1 1
nmos MK $c4 0.3 2 1

# Output buffers
nmos MON $c5 1 0.45 1
pmos MOP $c5 2 0.45 1
nmos MOBN $c6 1 0.45 1
pmos MOBP $c6 2 0.45 1

puts "layout: supplies"
# vss tie along the bottom
tie hvpsd hvpsc 0.3 [expr {$right - 0.3}] 0.25
rect metal1 0 0 $right 0.5

# Wells and their ties, the input inverter's on vdd_logic
rect nwell 0 9.8 3.0 $top
tie hvnsd hvnsc 0.7 2.3 $railv
rect metal1 0 [expr {$railv - 0.2}] 3.0 [expr {$railv + 0.2}]
rect nwell 4.85 9.8 17.7 $top
tie hvnsd hvnsc 5.5 17.0 $railv
rect metal1 4.85 [expr {$railv - 0.2}] $right [expr {$railv + 0.2}]

# Drop the NMOS sources to vss and raise the PMOS sources to their rails
foreach {x y} [list \
        [strip $c1 0.45 1] 4.7 \
        [expr {$c2 - 0.83}] 3.2 [expr {$c2 + 0.83}] 3.2 \
        [expr {$c3 - 0.83}] 3.2 [expr {$c3 + 0.83}] 3.2 \
        [strip $c4 2 1] 5.05 \
        [strip $c5 0.45 1] 4.7 [strip $c6 0.45 1] 4.7] {
    vline metal1 $x 0.25 $y 0.3
}
foreach {x y} [list \
        [strip $c1 0.45 1] 11.5 [strip $c2 1 1] 11.0 [strip $c3 1 1] 10.75 \
        [strip $c5 0.45 1] 11.5 [strip $c6 0.45 1] 11.5] {
    vline metal1 $x $y $railv 0.3
}

puts "layout: tracks"
# Each vertical runs on Metal3 from a drain strip or gate pad to its track
# on Metal2, with a via where it meets the track
proc drop {x y1 y2 track} {
    vline metal3 $x $y1 $y2
    cut via2 $x $y1
    cut via2 $x $track
}

# Input inverter: one line for each net joins the NMOS and PMOS terminals
set inb_x [strip $c1 0.45 -1]
vline metal3 $inb_x 4.7 11.5
cut via2 $inb_x 4.7
cut via2 $inb_x 11.5
cut via2 $inb_x $track_inb
vline metal3 $c1 $npad $ppad
cut via2 $c1 $npad
cut via2 $c1 $ppad
cut via2 $c1 $track_in

# Lengthen the small gate pads and the keeper's strips on Metal2, and the
# keeper's drain on Metal1, for the minimum areas
foreach x [list $c1 $c5 $c6] {
    rect metal2 [expr {$x - 0.1}] [expr {$npad - 0.65}] [expr {$x + 0.1}] $npad
    rect metal2 [expr {$x - 0.1}] $ppad [expr {$x + 0.1}] [expr {$ppad + 0.65}]
}
foreach x [list $c2 $c3] {
    rect metal2 [expr {$x - 0.1}] $ppad [expr {$x + 0.1}] [expr {$ppad + 0.65}]
}
foreach side {-1 1} {
    set x [strip $c4 2 $side]
    rect metal2 [expr {$x - 0.1}] 4.3 [expr {$x + 0.1}] 5.1
}
foreach x [list [strip $c2 1 -1] [strip $c3 1 -1] [strip $c3 1 1]] {
    rect metal2 [expr {$x - 0.1}] $pbottom [expr {$x + 0.1}] [expr {$pbottom + 0.8}]
}
rect metal1 [expr {[strip $c4 2 -1] - 0.15}] 4.3 [expr {[strip $c4 2 -1] + 0.15}] 5.1

# NMOS side
drop [expr {$c2 - 0.415}] $npad $track_in $track_in
drop $c2 3.2 $track_x $track_x
drop [expr {$c3 - 0.415}] $npad $track_inb $track_inb
drop $c3 3.2 $track_xb $track_xb
drop [strip $c4 2 -1] 5.05 $track_xb $track_xb
drop $c4 $npad $track_x $track_x
drop $c5 $npad $track_x $track_x
drop $c6 $npad $track_xb $track_xb

# PMOS side
drop [strip $c2 1 -1] 11.0 $upper_x $upper_x
drop $c2 $ppad $upper_xb $upper_xb
drop [strip $c3 1 -1] 10.75 $upper_xb $upper_xb
drop $c3 $ppad $upper_x $upper_x
drop $c5 $ppad $upper_x $upper_x
drop $c6 $ppad $upper_xb $upper_xb

hline metal2 0 [expr {$c2 - 0.415 + 0.15}] $track_in
hline metal2 [expr {$inb_x - 0.15}] [expr {$c3 - 0.415 + 0.15}] $track_inb
hline metal2 [expr {$c2 - 0.15}] [expr {$link_x + 0.15}] $track_x
hline metal2 [expr {$c3 - 0.15}] [expr {$link_xb + 0.15}] $track_xb
hline metal2 [expr {$c2 - 0.15}] [expr {$link_xb + 0.15}] $upper_xb
hline metal2 [expr {[strip $c2 1 -1] - 0.15}] [expr {$link_x + 0.15}] $upper_x

# Outputs, each drain to drain, up to the top edge
foreach column [list $c5 $c6] {
    set x [strip $column 0.45 -1]
    vline metal3 $x 4.7 $top
    cut via2 $x 4.7
    cut via2 $x 11.5
}

puts "layout: capacitors"
# x holds to vdd and xb to vss. Each top plate leaves on TopMetal1 to an
# island of Metal5 beside the bottom plate, and drops to Metal3 there.
set capx 23.4
set island [expr {$capx - 3.35}]
foreach {name net cy link bottom_via rail_y} [list \
        CX x 10.1 $link_x 12.4 $railv \
        CXB xb 3.4 $link_xb 1.1 0.25] {
    place $name cap_cmim $capx $cy w 4 l 4
    rect metal6 [expr {$island - 0.82}] [expr {$cy - 0.82}] $capx [expr {$cy + 0.82}]
    rect metal5 [expr {$island - 0.5}] [expr {$cy - 0.5}] [expr {$island + 0.5}] [expr {$cy + 0.5}]
    cut via5 $island $cy 0.62 0.62
    cut via4 $island $cy 0.3 0.3
    cut via3 $island $cy 0.3 0.3
    hline metal3 [expr {$link - 0.1}] $island $cy 0.3
    cut metal4 $island $cy 0.3 0.6

    # Bottom plate down to its rail
    stack $capx $bottom_via 1 5
    vline metal1 $capx $bottom_via $rail_y 0.3
}

# Links between the two sides, with the top plates
vline metal3 $link_x $track_x 10.25
cut via2 $link_x $track_x
cut via2 $link_x $upper_x
vline metal3 $link_xb 3.25 $upper_xb
cut via2 $link_xb $track_xb
cut via2 $link_xb $upper_xb

puts "layout: ports"
pin in metal2 0.15 $track_in
pin out metal3 [strip $c5 0.45 -1] [expr {$top - 0.15}]
pin outb metal3 [strip $c6 0.45 -1] [expr {$top - 0.15}]
pin vdd metal1 [expr {$right - 0.5}] $railv
pin vdd_logic metal1 1.5 $railv
pin vss metal1 [expr {$right - 0.5}] 0.25

puts "layout: writing"
select top cell
catch {cellname delete "(UNNAMED)"}
writeall force
gds write islet_ls
puts "layout: done"
quit -noprompt
