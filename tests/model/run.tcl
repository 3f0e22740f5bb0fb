#!/usr/bin/env tclsh
# Model and model bench tests

set here [file dirname [file normalize [info script]]]
set failed {}

foreach test {measure model} {
    puts "model tests: running $test.tcl"
    flush stdout
    if {[catch {exec tclsh [file join $here $test.tcl] >@stdout 2>@stderr}]} {
        lappend failed $test
    }
}

if {[llength $failed] > 0} {
    puts "model tests: failed: [join $failed {, }]"
    exit 1
}
puts "model tests: all passed"
