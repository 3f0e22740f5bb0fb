#!/usr/bin/env tclsh
# Calibration run at one corner and mismatch sample

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read the corner and the sample
set corner [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt"}]
set sample [expr {[llength $argv] > 1 ? [lindex $argv 1] : 0}]
set corners {tt ss_cold ff_hot}
if {$corner ni $corners} {
    puts stderr "cal: no corner $corner (one of $corners)"
    exit 1
}
if {![string is digit -strict $sample] || $sample > 8} {
    puts stderr "cal: sample must be 0 (nominal devices) to 8, not $sample"
    exit 1
}
if {$sample == 0} {
    set run $corner
    set devices "nominal devices"
} else {
    set run ${corner}_sample_$sample
    set devices "mismatch sample $sample"
}

# Run a bench at the corner
# Samples 1 to N are drawn in one call with fixed seeds, so sample N needs the
# N - 1 before it as well; they run in parallel.
proc run_bench {bench} {
    global corner sample devices
    puts "cal: running the $bench bench at $corner, $devices"
    set started [clock milliseconds]
    set cores [expr {$sample > 0 ? min($sample, 8) : 1}]
    if {[catch {exec signoff sim signoff/islet.toml $bench --corner $corner \
            --samples $sample -j $cores 2>@1} output]} {
        puts $output
        puts stderr "cal: the $bench run failed"
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "cal: %s took %.1f s" $bench $seconds]
}

# Read the named figures from a run log
proc read_figures {bench names {log_name run.log}} {
    global run
    set log build/signoff/islet.sim.$bench/spec/$bench/$run/$log_name
    if {![file exists $log]} {
        puts stderr "cal: $log is missing"
        exit 1
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text match value] || ![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            puts stderr "cal: no figure $name in $log"
            exit 1
        }
        set ::figure($name) $value
    }
}

# Take the untrimmed offset from the follower at code zero, which has the
# same devices as the whole IP
array set figure {}
run_bench raw
read_figures raw {signed_uv}
set figure(before_uv) $figure(signed_uv)
run_bench cal
read_figures cal {after_uv code saturated t_us transient_uv}
read_figures cal {decision_uv vos_uv} post.log

puts "cal: $corner, $devices"
puts [format "offset before calibration  %9.1f uV (raw bench, code zero)" $figure(before_uv)]
puts [format "offset after calibration   %9.1f uV" $figure(after_uv)]
puts [format "decision noise (3 sigma)   %9.1f uV (.noise, same corner)" $figure(decision_uv)]
puts [format "offset figure              %9.1f uV (|after| plus decision noise)" $figure(vos_uv)]
puts [format "code                       %+6d LSB%s" [expr {round($figure(code))}] \
    [expr {$figure(saturated) > 0.5 ? ", saturated" : ""}]]
puts [format "calibration time           %9.2f us, enable to final code" $figure(t_us)]
