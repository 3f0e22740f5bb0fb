#!/usr/bin/env tclsh
# Typical-corner calibration run

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Run a bench at the typical corner with nominal devices
proc run_bench {bench} {
    puts "cal: running the $bench bench at tt, nominal devices"
    set started [clock milliseconds]
    if {[catch {exec signoff sim signoff/islet.toml $bench --corner tt --samples 0 2>@1} output]} {
        puts $output
        puts stderr "cal: the $bench run failed"
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "cal: %s took %.1f s" $bench $seconds]
}

# Read the named figures from a run log
proc read_figures {bench names {log_name run.log}} {
    set log build/signoff/islet.sim.$bench/spec/$bench/tt/$log_name
    if {![file exists $log]} {
        puts stderr "cal: $log is missing"
        exit 1
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text match value] || ![string is double -strict $value]} {
            puts stderr "cal: no figure $name in $log"
            exit 1
        }
        set ::figure($name) $value
    }
}

# Take the untrimmed offset from the follower at code zero, which has the
# same nominal devices as the whole IP
array set figure {}
run_bench raw
read_figures raw {signed_uv}
set figure(before_uv) $figure(signed_uv)
run_bench cal
read_figures cal {after_uv code saturated t_us transient_uv}
read_figures cal {decision_uv vos_uv} post.log

puts [format "offset before calibration  %9.1f uV (raw bench, code zero)" $figure(before_uv)]
puts [format "offset after calibration   %9.1f uV" $figure(after_uv)]
puts [format "decision noise (3 sigma)   %9.1f uV (.noise, same corner)" $figure(decision_uv)]
puts [format "offset figure              %9.1f uV (|after| plus decision noise)" $figure(vos_uv)]
puts [format "code                       %+6d LSB%s" [expr {round($figure(code))}] \
    [expr {$figure(saturated) > 0.5 ? ", saturated" : ""}]]
puts [format "calibration time           %9.2f us, enable to final code" $figure(t_us)]
