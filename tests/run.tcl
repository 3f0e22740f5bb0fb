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

step measure [list tclsh tests/measure/run.tcl]
step noise_parts [list tclsh tests/noise_parts/run.tcl]
step records [list tclsh tests/records/run.tcl]
step datasheet [list tclsh tests/datasheet/run.tcl]
step logic [list tclsh tests/logic/run.tcl]
step model [list tclsh tests/model/run.tcl]
step rules_cases [list tclsh tests/rules.tcl]
step flow_cases [list tclsh tests/flow/run.tcl]
set leaves [lmap script [lsort [glob layout/*.tcl]] {file rootname [file tail $script]}]
step rules [list tclsh scripts/rules.tcl {*}[lmap leaf $leaves {string cat build/layout/ $leaf .gds}]]

# Sign-off runs whole on every configuration whatever the own tests found, the whole IP's last
set status 0
set configurations [lsort [glob signoff/*.toml]]
set configurations [lsearch -all -inline -not -glob $configurations *.limits.toml]
set configurations [concat [lsearch -all -inline -not $configurations signoff/islet.toml] signoff/islet.toml]
foreach configuration $configurations {
    puts "test: signoff run $configuration"
    if {[catch {exec signoff run $configuration >@stdout 2>@stderr}]} {
        set status 1
    }
}

if {[llength $failed] > 0} {
    puts "test: own tests failed: [join $failed {, }]"
    exit 1
}
exit $status
