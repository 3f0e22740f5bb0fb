#!/usr/bin/env tclsh
# islet model images

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/model

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {[auto_execok iverilog] eq ""} {
    fail "iverilog is not installed"
}

# Compile the model with its logic
# The model bench compiles its own image with the wake testbench in its run
# folder, so this build only checks the sources.
set sources [concat [list $root/rtl/islet_ctrl.sv] [lsort [glob $root/model/*.sv]]]
file mkdir $outdir
set path $outdir/islet_model.vvp
file delete -force $path
puts "model: compiling islet_model.vvp"
if {[catch {exec iverilog -g2012 -Wall -s islet_model -o $path {*}$sources 2>@1} log]} {
    puts stderr $log
    fail "iverilog failed"
}
if {$log ne ""} {
    puts $log
}
if {![file exists $path]} {
    fail "iverilog wrote no $path"
}
puts "model: wrote $path"
