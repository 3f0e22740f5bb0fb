#!/usr/bin/env tclsh
# Rule script against its test cases

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
set outdir $root/build/tests/rules
file delete -force $outdir
file mkdir $outdir

# Draw the cases
puts "rules test: drawing the cases"
cd $outdir
set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $root/tests/cases/rules_cases.tcl \
        < /dev/null > $outdir/cases.log 2>@1}]
cd $root
set handle [open $outdir/cases.log]
set log [read $handle]
close $handle
if {$status || ![regexp -line {^cases: done$} $log]} {
    puts stderr $log
    puts stderr "rules test: Magic did not draw the cases"
    exit 1
}

# Case, exit status expected, line that must appear
set cases {
    rules_clean 0 {LU.b: .* worst distance to a tie 19\.\d+ um .*: pass}
    rules_lub 1 {LU.b: .* worst distance to a tie 21\.\d+ um.*: FAIL}
    rules_metal1 1 {Metal1 wider than 0.3 um, run above 1 um: .* smallest space 0\.200 um, 1 under 0.22 um: FAIL}
    rules_metal3 1 {Metal3 wider than 0.39 um, run above 1 um: .* smallest space 0\.220 um, 1 under 0.24 um: FAIL}
    rules_plate 1 {Metal2 wider than 10 um, run above 10 um: .* smallest space 0\.500 um, 1 under 0.6 um: FAIL}
    rules_topmetal 1 {TopMetal2 wider than 5 um, run above 50 um: .* smallest space 4\.000 um, 1 under 5 um: FAIL}
    missing 2 {rules: .*missing}
    nokit 2 {rules: the layer map .* is missing}
    notool 2 {rules: KLayout could not measure}
}

# Environment of the cases that cannot run
set environment(nokit) [list PDK_ROOT $outdir/nokit]
set environment(notool) [list PYTHON_EXE [auto_execok false]]

set failed 0
foreach {name expected pattern} $cases {
    set gds $outdir/[expr {$name in {nokit notool} ? "rules_clean" : $name}].gds
    if {$name ne "missing" && ![file exists $gds]} {
        puts "rules test: $name.gds was not written"
        incr failed
        continue
    }
    set saved [array get ::env]
    if {[info exists environment($name)]} {
        array set ::env $environment($name)
    }
    set status 0
    if {[catch {exec tclsh $root/scripts/rules.tcl $gds 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    }
    array set ::env $saved
    if {$status == $expected && [regexp -line $pattern $output]} {
        puts "rules test: $name exits $status as expected"
    } else {
        puts $output
        puts "rules test: $name exits $status, expected $expected with a line like '$pattern'"
        incr failed
    }
}

if {$failed > 0} {
    puts "rules test: $failed cases FAILED"
    exit 1
}
puts "rules test: passed"
