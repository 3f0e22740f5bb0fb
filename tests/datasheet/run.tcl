#!/usr/bin/env tclsh
# Tests of the datasheet's electrical table

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set outdir $root/build/tests/datasheet
file mkdir $outdir
set cases $outdir
set failures 0
set count 0

proc table {csv} {
    global root outdir
    set out $outdir/table.rst
    file delete -force $out
    if {[catch {exec tclsh $root/scripts/datasheet_table.tcl $csv "the test run" $out 2>@1} log]} {
        return [list 1 $log ""]
    }
    set handle [open $out]
    set text [read $handle]
    close $handle
    return [list 0 $log $text]
}

proc expect {name ok detail} {
    global failures count
    incr count
    if {[uplevel 1 [list expr $ok]]} {
        puts "  pass $name"
    } else {
        incr failures
        puts "  FAIL $name: $detail"
    }
}

# Read the cells of one row of the list table
proc row_cells {text name} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "   * - $name"]
    if {$start < 0} {
        return {}
    }
    set cells {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$start + 7}]] {
        lappend cells [string range $line 7 end]
    }
    return $cells
}

# Write a run with a figure for every row of the configuration
# offset has unequal samples in both orders, wake a figure at each corner.
proc row_names {} {
    global root
    set names {}
    foreach path [list $root/signoff/islet.limits.toml $root/signoff/islet.toml] {
        set handle [open $path]
        set in_spec 0
        while {[gets $handle line] >= 0} {
            if {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
                set in_spec [expr {$table eq "spec"}]
            } elseif {$in_spec && [regexp {^name = "(\w+)"} $line -> name]} {
                lappend names $name
            }
        }
        close $handle
    }
    return $names
}

set lines [list row,where,value,unit,netlist]
foreach name [row_names] {
    switch -- $name {
        offset {
            lappend lines "offset,tt sample 1,80.25,uV,schematic" "offset,tt sample 2,120.5,uV,schematic" \
                "offset,tt sample 3,-12.0,uV,schematic" "offset,ff_hot sample 1,140.0,uV,schematic" \
                "offset,ff_hot sample 2,35.0,uV,schematic"
        }
        wake {
            lappend lines "wake,tt,0.96,us,schematic" "wake,ss_cold,1.73,us,schematic" "wake,ff_hot,0.67,us,schematic"
        }
        default {
            lappend lines "$name,tt,1.0,,schematic"
        }
    }
}
proc write_csv {name lines} {
    global cases
    set handle [open $cases/$name w]
    puts $handle [join $lines \n]
    close $handle
}
write_csv values.csv $lines
write_csv garbled.csv [concat [lrange $lines 0 4] [list "offset,tt sample 4,nan?,uV,schematic"]]
write_csv nan.csv [concat [lrange $lines 0 4] [list "offset,tt sample 4,nan,uV,schematic"]]
write_csv no_header.csv [lrange $lines 1 end]
write_csv missing_row.csv [lsearch -all -inline -not -glob $lines wake,*]
write_csv open_rows.csv [lsearch -all -inline -not -glob $lines trim_step_*]
file delete -force $cases/absent.csv

puts "datasheet tests: known figures"
lassign [table $cases/values.csv] status log text
expect "a readable run writes the table" {$status == 0} $log
set offset [row_cells $text offset]
expect "offset range over samples in any order" {[lindex $offset 2] eq "-12.0 to 120.5"} $offset
expect "offset at a corner without samples" {[lindex $offset 3] eq "--"} $offset
expect "offset range at ff_hot, larger first" {[lindex $offset 4] eq "35.0 to 140.0"} $offset
expect "offset limit" {[lindex $offset 5] eq "at most 150"} $offset
set wake [row_cells $text wake]
expect "wake at each corner" {[lrange $wake 2 4] eq {0.96 1.73 0.67}} $wake
expect "the model's rows name the model" {[lindex [row_cells $text model_wake] 6] eq "model, parameters from block runs"} \
    [row_cells $text model_wake]
expect "a stretch row says so" {[string match "*(stretch)" [lindex [row_cells $text input_noise] 5]]} \
    [row_cells $text input_noise]

# trim_step_16 is open on the project's pending list, which the table reads, and
# trim_step_64 is a stretch row. A case for another open row replaces the
# first once the row is closed.
puts "datasheet tests: rows held open"
lassign [table $cases/open_rows.csv] status log text
expect "a run without the pending and stretch rows writes the table" {$status == 0} $log
expect "a pending row with no figure is not measured" \
    {[lrange [row_cells $text trim_step_16] 2 4] eq {{not measured} {not measured} {not measured}}} \
    [row_cells $text trim_step_16]
expect "a stretch row with no figure is not measured" \
    {[lrange [row_cells $text trim_step_64] 2 4] eq {{not measured} {not measured} {not measured}}} \
    [row_cells $text trim_step_64]

puts "datasheet tests: broken runs"
foreach {name csv} {
    "a figure that is not a number" garbled.csv
    "a figure of nan" nan.csv
    "a file without its header" no_header.csv
    "a row with no figure" missing_row.csv
    "a missing file" absent.csv
} {
    lassign [table $cases/$csv] status log text
    expect "$name fails" {$status != 0} "no error: $log"
}

puts "datasheet tests: $count cases, $failures failed"
exit [expr {$failures != 0}]
