#!/usr/bin/env tclsh
# Schematic writer
#
# Types out an xschem schematic from a cell's device list in xschem/src/CELL.tcl.
# Every device is placed on a grid with a net label on each pin, so the
# schematic netlists exactly as listed. Edit the list, never the .sch.

set root [file dirname [file dirname [file normalize [info script]]]]

# Pin positions of the kit symbols at rotation 0
array set symbol {
    nmos_hv {sg13g2_pr/sg13_hv_nmos.sym {d {20 -30} g {-20 0} s {20 30} b {20 0}} sg13_hv_nmos}
    pmos_hv {sg13g2_pr/sg13_hv_pmos.sym {d {20 30} g {-20 0} s {20 -30} b {20 0}} sg13_hv_pmos}
    nmos_lv {sg13g2_pr/sg13_lv_nmos.sym {d {20 -30} g {-20 0} s {20 30} b {20 0}} sg13_lv_nmos}
    pmos_lv {sg13g2_pr/sg13_lv_pmos.sym {d {20 30} g {-20 0} s {20 -30} b {20 0}} sg13_lv_pmos}
    rppd    {sg13g2_pr/rppd.sym {p {0 -30} m {0 30}} rppd}
    cmim    {sg13g2_pr/cap_cmim.sym {c0 {0 -30} c1 {0 30}} cap_cmim}
}

set pins {}
set devices {}
set labels 0

proc pin {direction net} {
    lappend ::pins [list $direction $net]
}

proc device {name kind nets parameters {note ""}} {
    lappend ::devices [list $name $kind $nets $parameters $note]
}

foreach source $argv {
    set pins {}
    set devices {}
    set labels 0
    set cell [file rootname [file tail $source]]
    source $source

    set lines {}
    lappend lines "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
    lappend lines "T {$cell, typed out by scripts/schematic.tcl from xschem/src/$cell.tcl} -400 -200 0 0 0.4 0.4 {}"

    # Place the ports
    set y 0
    foreach entry $pins {
        lassign $entry direction net
        set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        lappend lines "C {$sym} -400 $y 0 0 {name=p[incr labels] lab=$net}"
        incr y 40
    }

    # Place the devices on a grid, labels on every pin
    set index 0
    foreach entry $devices {
        lassign $entry name kind nets parameters note
        lassign $symbol($kind) sym offsets model
        set x [expr {($index % 6) * 400}]
        set y [expr {($index / 6) * 240}]
        incr index
        set attributes "name=$name $parameters model=$model spiceprefix=X"
        if {$kind eq "rppd"} {
            append attributes " body=[dict get $nets body] b=0"
        }
        if {[string match *mos* $kind] && ![string match *ng=* $parameters]} {
            append attributes " ng=1"
        }
        if {![string match *m=* $parameters]} {
            append attributes " m=1"
        }
        lappend lines "C {$sym} $x $y 0 0 {$attributes}"
        dict for {terminal position} $offsets {
            if {![dict exists $nets $terminal]} {
                puts stderr "schematic: $cell $name has no net on $terminal"
                exit 1
            }
            lassign $position dx dy
            lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 0 {name=p[incr labels] lab=[dict get $nets $terminal]}"
        }
        if {$note ne ""} {
            regsub -all {[{}]} $note {} note
            lappend lines "T {$note} [expr {$x - 60}] [expr {$y + 45}] 0 0 0.2 0.2 {}"
        }
    }

    set handle [open $root/xschem/$cell.sch w]
    puts $handle [join $lines \n]
    close $handle
    puts "schematic: $cell, [llength $devices] devices"
}
