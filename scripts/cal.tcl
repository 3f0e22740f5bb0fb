#!/usr/bin/env tclsh
# Typical-corner calibration run

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Run the calibration bench of the whole IP at the typical corner
puts "cal: calibrating the whole IP at tt, nominal devices"
set started [clock milliseconds]
if {[catch {exec signoff sim signoff/islet.toml cal --corner tt 2>@1} output]} {
    puts $output
    puts stderr "cal: the calibration run failed"
    exit 1
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# Read the figures from the run log
set log build/signoff/islet.sim.cal/spec/cal/tt/run.log
if {![file exists $log]} {
    puts stderr "cal: $log is missing"
    exit 1
}
set handle [open $log]
set text [read $handle]
close $handle
array set figure {}
foreach name {before_uv after_uv code saturated t_us vos_uv} {
    if {![regexp -line "^$name = (\\S+)\$" $text match value] || ![string is double -strict $value]} {
        puts stderr "cal: no figure $name in $log"
        exit 1
    }
    set figure($name) $value
}

puts [format "offset before calibration  %9.1f uV (code zero)" $figure(before_uv)]
puts [format "offset after calibration   %9.1f uV" $figure(after_uv)]
puts [format "code                       %+6d LSB%s" [expr {round($figure(code))}] \
    [expr {$figure(saturated) > 0.5 ? ", saturated" : ""}]]
puts [format "calibration time           %9.2f us, enable to final code" $figure(t_us)]
puts [format "run time                   %9.1f s" $seconds]
