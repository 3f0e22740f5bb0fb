#!/usr/bin/env tclsh
# Project tests, then sign-off

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set failed {}

proc step {name command} {
    puts "test: $name"
    if {[catch {exec {*}$command >@stdout 2>@stderr}]} {
        puts "test: $name FAILED"
        lappend ::failed $name
    } else {
        puts "test: $name passed"
    }
}

step logic [list tclsh tests/logic/run.tcl]

# Sign-off runs whole whatever the own tests found, and its verdict is the last line
puts "test: signoff run signoff/islet.toml"
set status [catch {exec signoff run signoff/islet.toml >@stdout 2>@stderr}]

if {[llength $failed] > 0} {
    puts "test: own tests failed: [join $failed {, }]"
    exit 1
}
exit $status
