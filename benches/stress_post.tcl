#!/usr/bin/env tclsh
# Node excursions and device voltages of a stress run

proc fail {message} {
    puts stderr "stress_post: $message"
    exit 1
}

# Find the measurement and the run folder
set root [pwd]
source $root/scripts/stress.tcl
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set dir $env(SIGNOFF_DIR)
set waveform_path $dir/stress.raw
set device_path $dir/stress.lst

# Read the stop time of the transient
set stop ""
if {[file exists $dir/run.sp]} {
    set handle [open $dir/run.sp]
    set deck [read $handle]
    close $handle
    regexp -line {^\s*tran\s+\S+\s+(\S+)} $deck match stop
}
if {![regexp {^([0-9]+[.]?[0-9]*)([fpnum]?)$} [string tolower $stop] match number prefix]} {
    fail "no transient stop time in $dir/run.sp"
}
set stop [expr {$number * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $prefix]}]

# Measure, then delete the waveform whatever the outcome
# The waveform of a whole-IP run is about 100 MB, so it is never kept.
set status [catch {
    puts "stress_post: reading $waveform_path"
    lassign [read_devices $device_path] devices thermal
    set waveform [read_waveform $waveform_path]
    set last [lindex [waveform_point $waveform [expr {[dict get $waveform points] - 1}]] 0]
    if {$last < $stop * (1 - 1e-9)} {
        error [format "the waveform ends at %.6g us, before the stop time %.6g us" [expr {$last * 1e6}] [expr {$stop * 1e6}]]
    }
    puts [format "stress_post: %d points to %.6g us" [dict get $waveform points] [expr {$last * 1e6}]]
    set result [measure_stress $waveform $devices $thermal {vdd vdd_logic} 0 xdut]
    report_stress $result 12
} message]
file delete -force $waveform_path $device_path
puts "stress_post: deleted the waveform and the device list"
if {$status} {
    fail $message
}
