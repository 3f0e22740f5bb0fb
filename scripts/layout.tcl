#!/usr/bin/env tclsh
# Leaf layouts

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
set outdir $root/build/layout
file mkdir $outdir

set cells $argv
if {[llength $cells] == 0} {
    set cells [lmap script [lsort [glob -directory $root/layout *.tcl]] {
        file rootname [file tail $script]
    }]
}

foreach cell $cells {
    set script $root/layout/$cell.tcl
    if {![file exists $script]} {
        puts stderr "layout: $script is missing"
        exit 1
    }
    puts "layout: $cell"
    file delete -force $outdir/$cell.mag $outdir/$cell.gds $outdir/${cell}_magic.gds

    # Run Magic in the build folder, where it writes the cell and its generated subcells
    cd $outdir
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script \
            < /dev/null > $outdir/$cell.log 2>@1} message]
    cd $root

    # Magic can return zero after a Tcl error, so the script's last line and the files decide
    set handle [open $outdir/$cell.log]
    set log [read $handle]
    close $handle
    if {$status || ![regexp -line {^layout: done$} $log] || ![file exists $outdir/$cell.mag]} {
        puts stderr [join [lrange [split $log \n] end-20 end] \n]
        puts stderr "layout: $cell failed, see build/layout/$cell.log"
        exit 1
    }

    # Add EXTBlock over the rppd bodies, which Magic's GDS lacks, where a leaf has them
    if {[file exists $outdir/${cell}_magic.gds]} {
        if {[catch {exec $::env(PYTHON_EXE) $root/scripts/extblock.py \
                $outdir/${cell}_magic.gds $outdir/$cell.gds 2>@1} message]} {
            puts stderr $message
            puts stderr "layout: EXTBlock for $cell failed"
            exit 1
        }
        puts $message
    }
    if {![file exists $outdir/$cell.gds]} {
        puts stderr [join [lrange [split $log \n] end-20 end] \n]
        puts stderr "layout: $cell failed, see build/layout/$cell.log"
        exit 1
    }
    puts "layout: wrote build/layout/$cell.mag and $cell.gds"
}
