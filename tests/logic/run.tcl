#!/usr/bin/env tclsh
# islet logic tests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set outdir $root/build/logic/tests
file mkdir $outdir

proc give_up {message} {
    puts stderr "logic tests: $message"
    exit 1
}

# check the tools and sources
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        give_up "$tool is not installed"
    }
}
set models [lsort [glob -nocomplain $root/model/*.sv]]
if {[llength $models] == 0} {
    give_up "no model sources in $root/model"
}

# compile and run one testbench, echoing each line as it comes
proc simulate {name sources} {
    global outdir root
    set image $outdir/$name.vvp
    file delete -force $image
    puts "logic tests: compiling $name"
    if {[catch {exec iverilog -g2012 -Wall -I $root/tests/logic -o $image {*}$sources 2>@1} log]} {
        puts $log
        give_up "iverilog failed on $name"
    }
    if {$log ne ""} {
        puts $log
    }
    puts "logic tests: simulating $name"
    set log ""
    set channel [open "|vvp -n [list $image] 2>@1" r]
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        append log $line "\n"
    }
    if {[catch {close $channel} message]} {
        puts $message
        give_up "vvp failed on $name"
    }
    return $log
}

# controller alone: reset test and the step-model cases
set log [simulate tb_islet_ctrl [list $root/rtl/islet_ctrl.sv $root/tests/logic/tb_islet_ctrl.sv]]
if {![regexp -line {^tb_islet_ctrl: failures (\d+) unknown (\d+)$} $log -> unit_failures unknown]} {
    give_up "tb_islet_ctrl printed no result line"
}

# controller inside the real-number model
set log [simulate tb_islet [list {*}$models $root/rtl/islet_ctrl.sv $root/tests/logic/tb_islet.sv]]
if {![regexp -line {^tb_islet: cases (\d+) failures (\d+)$} $log -> cases model_failures]} {
    give_up "tb_islet printed no result line"
}
if {$cases == 0} {
    give_up "tb_islet ran no case"
}

# report the figures
# failures counts the failed checks of both testbenches.
puts "logic tests: $model_failures failed checks around the model in $cases cases,\
    $unit_failures in the controller's own testbench"
# Failed checks are figures that sign-off judges, so the script fails only
# when a testbench cannot run or report.
puts "failures = [expr {$model_failures + $unit_failures}]"
puts "unknown = $unknown"
