#!/usr/bin/env tclsh
# Leaf netlisting

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set outdir $root/build/xschem
file mkdir $outdir

# Give xschem a settings folder, which it needs even with an empty HOME
file mkdir [file join $::env(HOME) .xschem]

set cells $argv
if {[llength $cells] == 0} {
    set cells {islet_bias islet_pair islet_trim islet_ls islet_stage2 islet_comp}
}

foreach cell $cells {
    set schematic $root/xschem/$cell.sch
    if {![file exists $schematic]} {
        puts stderr "netlist: $schematic is missing"
        exit 1
    }
    puts "netlist: $cell"
    file delete -force $outdir/$cell.spice
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $outdir -N $cell.spice $schematic 2>@1} log]} {
        puts stderr $log
    }
    set netlist $outdir/$cell.spice
    if {![file exists $netlist]} {
        puts stderr "netlist: xschem wrote no netlist for $cell"
        exit 1
    }

    # Reject a netlist with xschem's marks of an unconnected or unknown symbol
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $cell has no .subckt line"
        exit 1
    }
    if {[regexp {(?i)\*\*\s*(error|warning)|\?\?} $text match]} {
        puts stderr "netlist: $cell: $match"
        exit 1
    }
}
