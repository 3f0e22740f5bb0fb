#!/usr/bin/env tclsh
# Real-number model tests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts model_lib.tcl]
set outdir $root/build/model/tests
file mkdir $outdir

set failures 0
set checks 0

proc check {name condition} {
    incr ::checks
    if {[uplevel 1 [list expr $condition]]} {
        puts "model tests: $name passed"
    } else {
        puts "model tests: $name FAILED"
        incr ::failures
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc give_up {message} {
    puts stderr "model tests: $message"
    exit 1
}

# Compile the two testbenches
set sources [concat [list $root/rtl/islet_ctrl.sv] [lsort [glob $root/model/*.sv]]]
foreach {top file} [list tb_wake $root/benches/model/tb_wake.sv tb_cal $root/tests/model/tb_cal.sv] {
    puts "model tests: compiling $top"
    if {[catch {exec iverilog -g2012 -s $top -o $outdir/$top.vvp {*}$sources $file 2>@1} log]} {
        give_up "iverilog failed on $top: $log"
    }
}

# Run a testbench; return its log, or an error when vvp fails or reports one
proc simulate {top arguments} {
    set status [catch {exec vvp -n $::outdir/$top.vvp {*}$arguments 2>@1} log]
    if {$status || [regexp {(?i)error|fatal} $log]} {
        error $log
    }
    return $log
}

proc parameter_file {name text} {
    set file $::outdir/$name.params
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

proc wake {arguments} {
    set wave $::outdir/wake.txt
    simulate tb_wake [concat $arguments [list +wave=$wave]]
    set handle [open $wave]
    set rows [model::read_wave [read $handle]]
    close $handle
    return [model::wake_us $rows]
}

# Parameter files that must stop the model
foreach {name text} {
    unknown "slew_v_per_us 2.9\nslew_rate 2.9\n"
    garbled "slew_v_per_us fast\n"
    suffix "slew_v_per_us 2.9x\n"
    missing_value "slew_v_per_us\n"
} {
    set file [parameter_file $name $text]
    incr checks
    if {[catch {simulate tb_wake [list +params=$file +wave=$outdir/wake.txt]} log]} {
        puts "model tests: $name parameter file stopped the model"
    } else {
        puts "model tests: $name parameter file was accepted FAILED"
        incr failures
    }
}
incr checks
if {[catch {simulate tb_wake [list +params=$outdir/no_such.params +wave=$outdir/wake.txt]}]} {
    puts "model tests: a missing parameter file stopped the model"
} else {
    puts "model tests: a missing parameter file was accepted FAILED"
    incr failures
}
set file [parameter_file comments "# corner tt\n\nslew_v_per_us 2.9\n"]
check "comments and blank lines are read" {![catch {simulate tb_wake [list +params=$file +wave=$outdir/wake.txt]}]}

# Wake: slewing from out less the headroom to mid-supply after the line delay
set common "line_delay_us 0.35\nheadroom_v 1.0\n"
set slow [wake [list +params=[parameter_file slow "${common}slew_v_per_us 1.0\n"] +out0=0.5]]
set fast [wake [list +params=[parameter_file fast "${common}slew_v_per_us 2.0\n"] +out0=0.5]]
set late [wake [list +params=[parameter_file late "line_delay_us 0.85\nheadroom_v 1.0\nslew_v_per_us 2.0\n"] +out0=0.5]]
check "wake at 1 V/us [format %.3f $slow] us, slew alone 2.15 us" {$slow > 0.35 + 2.15 && $slow < 0.35 + 2.15 + 0.1}
check "wake at 2 V/us [format %.3f $fast] us, slew alone 1.075 us" {$fast > 0.35 + 1.075 && $fast < 0.35 + 1.075 + 0.1}
check "halving the slew adds [format %.3f [expr {$slow - $fast}]] us" {[near [expr {$slow - $fast}] 1.075 0.03]}
check "a later line adds [format %.3f [expr {$late - $fast}]] us" {[near [expr {$late - $fast}] 0.5 0.01]}
set higher [wake [list +params=[parameter_file fast "${common}slew_v_per_us 2.0\n"] +out0=1.0]]
check "starting 0.5 V higher saves [format %.3f [expr {$fast - $higher}]] us" {[near [expr {$fast - $higher}] 0.25 0.03]}

# Falling wake: y starts the falling headroom below out, and out falls on the sink to meet it
set falling "line_delay_us 0.35\nheadroom_fall_v 0.4\n"
set slow [wake [list +params=[parameter_file fall_slow "${falling}slew_fall_v_per_us 1.0\n"] +out0=3.0]]
set fast [wake [list +params=[parameter_file fall_fast "${falling}slew_fall_v_per_us 2.0\n"] +out0=3.0]]
check "falling wake at 1 V/us [format %.3f $slow] us, slew alone 0.95 us" {$slow > 0.35 + 0.95 && $slow < 0.35 + 0.95 + 0.1}
check "falling wake at 2 V/us [format %.3f $fast] us, slew alone 0.475 us" {$fast > 0.35 + 0.475 && $fast < 0.35 + 0.475 + 0.1}

# LSB and range at the input, PTAT from Iu/Itail
set trim_parameters "unit_ua 0.433\ntail_ua 21.6\nslope_n 1.53\ntap_ratio 0.0625\n"
proc expected_lsb {temp} {
    expr {1e6 * (0.433 / 21.6) * 2 * 1.53 * 1.380649e-23 * ($temp + 273.15) / 1.602176634e-19 * 0.0625}
}
foreach temp {27 85} {
    set file [parameter_file temp$temp "temp_c $temp\n$trim_parameters"]
    set residual [dict create]
    foreach code {0 127 -127} {
        set log [simulate tb_wake [list +params=$file +code=$code +wave=$outdir/wake.txt]]
        dict set residual $code [dict get [model::read_figures $log {residual_uv lsb_uv}] residual_uv]
        set lsb [dict get [model::read_figures $log {lsb_uv}] lsb_uv]
    }
    set expected [expected_lsb $temp]
    check "LSB at $temp C [format %.3f $lsb] uV, expected [format %.3f $expected]" {[near $lsb $expected 0.01]}
    check "code +127 raises the offset at $temp C" {[dict get $residual 127] > 0 && [dict get $residual -127] < 0}
    lassign [model::trim_range [dict get $residual 0] [dict get $residual 127] [dict get $residual -127]] range_mv lsb_uv
    # The null of a full code lies on atanh of its share of the tail, above 127 LSB
    set scale [expr {1e6 * 2 * 1.53 * 1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set full [expr {$scale * 0.5 * log((1 + 127 * $expected / $scale) / (1 - 127 * $expected / $scale)) / 1000}]
    check "range at $temp C [format %.3f $range_mv] mV, expected [format %.3f $full]" {[near $range_mv $full 0.001]}
}

# Calibration with the real logic, no decision noise
set lsb [expected_lsb 27]
foreach {offset sign mag} {3000 1 30 -3000 0 30 -7777 0 78 40 1 0 -60 0 1} {
    set log [simulate tb_cal [list +vos=$offset +params=$outdir/temp27.params]]
    set figures [model::read_figures $log {ready_us sign mag sat residual_uv}]
    check "offset $offset uV calibrates to sign [dict get $figures sign] mag [dict get $figures mag], residual [format %.1f [dict get $figures residual_uv]] uV" \
        {[dict get $figures sign] == $sign && [dict get $figures mag] == $mag && abs([dict get $figures residual_uv]) <= $lsb / 2}
}
check "calibration time [format %.3f [dict get $figures ready_us]] us" {[near [dict get $figures ready_us] 17.125 0.01]}
set figures [model::read_figures [simulate tb_cal [list +vos=20000]] {sat mag}]
check "an offset beyond the range saturates" {[dict get $figures sat] == 1 && [dict get $figures mag] == 127}

# Decision noise repeats with its seed
set first [simulate tb_cal [list +vos=1015 +noise=60 +seed=7]]
set second [simulate tb_cal [list +vos=1015 +noise=60 +seed=7]]
check "a seed repeats its calibration" {$first eq $second}

puts "model tests: $failures of $checks checks failed"
exit [expr {$failures != 0}]
