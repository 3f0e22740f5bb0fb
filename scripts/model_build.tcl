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

# Compile the model alone, then with its wake testbench
set sources [concat [list $root/rtl/islet_ctrl.sv] [lsort [glob $root/model/*.sv]]]
file mkdir $outdir
foreach {image top extra} [list islet_model.vvp islet_model {} \
        tb_wake.vvp tb_wake [list $root/benches/model/tb_wake.sv]] {
    set path $outdir/$image
    file delete -force $path
    puts "model: compiling $image"
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $path {*}$sources {*}$extra 2>@1} log]} {
        puts stderr $log
        fail "iverilog failed"
    }
    if {$log ne ""} {
        puts $log
    }
    if {![file exists $path]} {
        fail "iverilog wrote no $path"
    }
}
puts "model: wrote $outdir"
