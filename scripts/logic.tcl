#!/usr/bin/env tclsh
# islet_ctrl image for d_cosim

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/logic
set image $outdir/islet_ctrl.vvp
set shim /usr/local/lib/ngspice/ivlng.so

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# check the tools
if {[auto_execok iverilog] eq ""} {
    fail "iverilog is not installed"
}
foreach file [list $shim [file rootname $shim].vpi $root/rtl/islet_ctrl.sv] {
    if {![file exists $file]} {
        fail "$file is missing"
    }
}

# compile
# The image must hold islet_ctrl alone, because the shim takes the first
# top-level module as the one whose ports face ngspice.
file mkdir $outdir
file delete -force $image
puts "logic: compiling [file tail $image] with [auto_execok iverilog]"
if {[catch {exec iverilog -g2012 -Wall -s islet_ctrl -o $image $root/rtl/islet_ctrl.sv 2>@1} log]} {
    puts stderr $log
    fail "iverilog failed"
}
if {$log ne ""} {
    puts $log
}
if {![file exists $image]} {
    fail "iverilog wrote no $image"
}
puts "logic: wrote $image"
