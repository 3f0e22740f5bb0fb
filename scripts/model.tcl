#!/usr/bin/env tclsh
# islet model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_lib.tcl]

proc give_up {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        give_up "$name is not set; run the bench through signoff"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        give_up "$tool is not installed"
    }
}
set dir $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set temp $::env(SIGNOFF_TEMP)
set vdd $::env(SIGNOFF_VDD)

# Give ngspice one thread and the kit's compiled device models
set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
set handle [open [file join $dir .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $handle "osdi $osdi/$model.osdi"
}
close $handle

# Write a deck from its template: the corner, the cells and the levels above them,
# .param lines for the circuit and let lines for the .control block
proc write_deck {name {parameters {}} {controls {}}} {
    global root dir
    set handle [open [file join $root benches model $name.sp]]
    set template [read $handle]
    close $handle
    set template [string map [list \$PDK_ROOT $::env(PDK_ROOT)] $template]
    set title [lindex [split $template \n] 0]
    set body [join [lrange [split $template \n] 1 end] \n]
    set text "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append text ".include $root/spice/islet_analog.spice\n"
    dict for {key value} $parameters {
        append text ".param $key=$value\n"
    }
    set lines {}
    foreach line [split $body \n] {
        lappend lines $line
        if {$line eq ".control"} {
            dict for {key value} $controls {
                lappend lines "let $key = $value"
            }
        }
    }
    append text [join $lines \n]
    set handle [open [file join $dir model_$name.sp] w]
    puts -nonewline $handle $text
    close $handle
}

# Run a deck in the run folder and return its log
proc run_deck {name} {
    global dir corner
    puts "model: $name deck at $corner"
    flush stdout
    set started [clock milliseconds]
    set log [file join $dir model_$name.log]
    if {[catch {exec sh -c "cd [list $dir] && ngspice -b model_$name.sp > model_$name.log 2>&1"}]} {
        give_up "ngspice failed on the $name deck, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        give_up "the $name deck reported: $line"
    }
    puts [format "model: %s took %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $text
}

proc figures {name text names} {
    if {[catch {model::read_figures $text $names} figures]} {
        give_up "$name deck: $figures"
    }
    return $figures
}

# Simulate the blocks
write_deck bias
set bias [figures bias [run_deck bias] {tail10_us tail90_us line50_us line90_us ok_us}]

write_deck pair
set pair [figures pair [run_deck pair] {tail_ua drain_v tap_v a1 pole_mhz load_kohm tap_ratio}]

write_deck trim [dict create drain_v [dict get $pair drain_v] tap_v [dict get $pair tap_v]]
set trim_names {drain_half_na tap_half_na}
foreach bit {0 1 2 3 4 5 6} {
    lappend trim_names drain${bit}_na tap${bit}_na
}
set trim [figures trim [run_deck trim] $trim_names]

set drive [expr {[dict get $pair load_kohm] * [dict get $pair tail_ua] / 1000.0}]
write_deck stage2 [dict create drain_v [dict get $pair drain_v] drive_v $drive] \
    [dict create stage_one_gain [dict get $pair a1] drive_v $drive]
set stage2 [figures stage2 [run_deck stage2] \
    {a2_db miller_mhz unity_mhz excess_deg cal_mhz out_high_v slew_rise dead_us slew_fall headroom_fall_v}]

write_deck comp
set comp [figures comp [run_deck comp] {trip_mv}]

# Extract the parameters
if {[catch {model::parameters $temp $bias $pair $trim $stage2 $comp} parameters]} {
    give_up "parameters: $parameters"
}
set parameter_file [file join $dir model.params]
model::write_parameters $parameter_file $parameters
puts "model: parameters in $parameter_file"

# Run the transistors' wake, whose power-down state also sets the model's start
write_deck wake
run_deck wake
set codes {zero 0 plus 127 minus -127}
set transistor_us [dict create]
set start_level [dict create]
foreach {code value} $codes {
    set file [file join $dir wake_$code.txt]
    if {![file exists $file]} {
        give_up "the wake deck wrote no waveform at code $code"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {[catch {model::read_wave $text} rows] || [catch {model::wake_us $rows} wake]} {
        give_up "transistor wake at code $code: [expr {[info exists wake] ? $wake : $rows}]"
    }
    dict set transistor_us $code $wake
    dict set start_level $code [lindex $rows 0 1]
    puts [format "model: transistors wake in %.3f us at code %d" $wake $value]
}

# Compile the model with its wake testbench
set image [file join $dir model_wake.vvp]
puts "model: compiling the model"
if {[catch {exec iverilog -g2012 -o $image $root/rtl/islet_ctrl.sv \
        {*}[lsort [glob $root/model/*.sv]] $root/benches/model/tb_wake.sv 2>@1} log]} {
    give_up "iverilog failed: $log"
}

# Wake the model at each code from the transistors' power-down level of out
set model_us [dict create]
set residual [dict create]
foreach {code value} $codes {
    set wave [file join $dir model_wake_$code.txt]
    if {[catch {exec vvp -n $image +params=$parameter_file +code=$value +vdd=$vdd \
            +out0=[dict get $start_level $code] +wave=$wave 2>@1} log]} {
        give_up "the model failed at code $code: $log"
    }
    set figures [figures model_wake $log {residual_uv lsb_uv}]
    dict set residual $code [dict get $figures residual_uv]
    set handle [open $wave]
    set text [read $handle]
    close $handle
    if {[catch {model::read_wave $text} rows] || [catch {model::wake_us $rows} wake]} {
        give_up "model wake at code $code: [expr {[info exists wake] ? $wake : $rows}]"
    }
    dict set model_us $code $wake
    puts [format "model: the model wakes in %.3f us at code %d" $wake $value]
}

# Compare, and take the trim range from the model's residuals
lassign [model::wake_error $model_us $transistor_us] error_pct worst_code
set slowest [model::slowest $model_us]
set transistor_slowest [model::slowest $transistor_us]
if {[catch {model::trim_range [dict get $residual zero] [dict get $residual plus] \
        [dict get $residual minus]} trim_figures]} {
    give_up "trim range: $trim_figures"
}
lassign $trim_figures range_mv lsb_uv

puts [format "wake_err_pct = %.3f" $error_pct]
puts "worst_code = [dict get $codes $worst_code]"
puts [format "wake_us = %.4f" $slowest]
puts [format "transistor_wake_us = %.4f" $transistor_slowest]
puts [format "range_mv = %.3f" $range_mv]
puts [format "lsb_uv = %.3f" $lsb_uv]
puts [format "ugb_mhz = %.3f" [expr {[dict get $pair a1] * [dict get $parameters miller_mhz]}]]
puts [format "slew_v_per_us = %.3f" [dict get $parameters slew_v_per_us]]
puts [format "gm1_us = %.2f" [expr {[dict get $pair a1] / [dict get $pair load_kohm] * 1e3}]]
puts [format "slope_n = %.3f" [dict get $parameters slope_n]]
puts [format "comp_offset_mv = %.3f" [dict get $parameters comp_offset_mv]]
