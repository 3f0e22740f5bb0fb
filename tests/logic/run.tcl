#!/usr/bin/env tclsh
# islet_ctrl logic tests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set outdir $root/build/logic/tests
file mkdir $outdir

proc give_up {message} {
    puts stderr "logic tests: $message"
    exit 1
}

# check the tools
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        give_up "$tool is not installed"
    }
}

# compile
set image $outdir/tb_islet_ctrl.vvp
file delete -force $image
puts "logic tests: compiling"
if {[catch {exec iverilog -g2012 -Wall -o $image \
        $root/rtl/islet_ctrl.sv $root/tests/logic/tb_islet_ctrl.sv 2>@1} log]} {
    puts $log
    give_up "iverilog failed"
}
if {$log ne ""} {
    puts $log
}

# simulate, echoing each line as it comes
puts "logic tests: simulating"
set log ""
set channel [open "|vvp -n [list $image] 2>@1" r]
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    append log $line "\n"
}
if {[catch {close $channel} message]} {
    puts $message
    give_up "vvp failed"
}

# read the summary line
if {![regexp -line {^tb_islet_ctrl: failures (\d+) unknown (\d+)$} $log -> failures unknown]} {
    give_up "the testbench printed no result line"
}
# Print the reset figure alone for sign-off, whose bench row around the
# real-number model waits for that model
if {[lindex $argv 0] eq "--reset-only"} {
    puts "unknown = $unknown"
    exit [expr {$unknown != 0}]
}
puts "failures = $failures"
puts "unknown = $unknown"
if {$failures != 0 || $unknown != 0} {
    exit 1
}
