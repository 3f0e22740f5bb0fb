#!/usr/bin/env tclsh
# Model bench measurement tests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts model_lib.tcl]

set failures 0
set checks 0

proc check {name condition} {
    incr ::checks
    if {[uplevel 1 [list expr $condition]]} {
        puts "measure: $name passed"
    } else {
        puts "measure: $name FAILED"
        incr ::failures
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Expect an error whose message matches
proc fails {name script pattern} {
    incr ::checks
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        puts "measure: $name passed ($message)"
    } else {
        puts "measure: $name FAILED (no error, or: $message)"
        incr ::failures
    }
}

# Read figures
set log "model: bias took 2 s\na1 = 14.77\nload_kohm = 54.15\ntap0_na = -4.6E-09\n"
set figures [model::read_figures $log {a1 load_kohm tap0_na}]
check "figures read" {[near [dict get $figures a1] 14.77 1e-9] && [near [dict get $figures tap0_na] -4.6e-9 1e-18]}
fails "missing figure" {model::read_figures $log {a1 pole_mhz}} "no single figure pole_mhz"
fails "empty figure" {model::read_figures "a1 = \n" {a1}} "no single figure a1"
fails "garbled figure" {model::read_figures "a1 = 1.2.3\n" {a1}} "figure a1 is not a number*"
fails "figure of nan" {model::read_figures "a1 = nan\n" {a1}} "figure a1 is not a number*"
fails "repeated figure" {model::read_figures "a1 = 1\na1 = 2\n" {a1}} "no single figure a1"

# Build a waveform: release at 1 us, out settles from start to final with tau from t0
proc settling_wave {start final tau t0 {coarse 0} {release 1}} {
    set text ""
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-9}]
        set share [expr {$time < 0.99e-6 ? 0.0 : ($time > 1.01e-6 ? 1.0 : ($time - 0.99e-6) / 0.02e-6)}]
        set share [expr {$release ? $share : 0.0}]
        set out [expr {$time < $t0 ? $start : $final + ($start - $final) * exp(-($time - $t0) / $tau)}]
        append text [format "%.9e %.9f %.9e %.6f\n" $time $out $time $share]
    }
    # Sample the tail coarsely, as ngspice does, across the start of the final window if asked
    set times [expr {$coarse ? {4.5e-6 5.7e-6 6.0e-6} : {4.5e-6 5.5e-6 5.7e-6 6.0e-6}}]
    foreach time $times {
        set out [expr {$final + ($start - $final) * exp(-($time - $t0) / $tau)}]
        append text [format "%.9e %.9f %.9e %.1f\n" $time $out $time $release]
    }
    return $text
}

# Settling into 0.1 %: 0.2 us after the release plus tau ln(1000)
set expected [expr {0.2 + 0.1 * log(1000.0)}]
set rows [model::read_wave [settling_wave 0.0 1.65 0.1e-6 1.2e-6]]
set wake [model::wake_us $rows]
check "rising wake [format %.4f $wake] us, expected [format %.4f $expected]" {[near $wake $expected 0.002]}
set rows [model::read_wave [settling_wave 3.0 1.65 0.1e-6 1.2e-6]]
set wake [model::wake_us $rows]
set expected_fall [expr {0.2 + 0.1 * log(1.35 / 0.00165)}]
check "falling wake [format %.4f $wake] us, expected [format %.4f $expected_fall]" {[near $wake $expected_fall 0.002]}
set rows [model::read_wave [settling_wave 0.0 1.65 0.2e-6 1.2e-6]]
set wake [model::wake_us $rows]
set expected2 [expr {0.2 + 0.2 * log(1000.0)}]
check "doubled tau [format %.4f $wake] us, expected [format %.4f $expected2]" {[near $wake $expected2 0.002]}

# A coarse point before the final window must not pull the final value
set rows [model::read_wave [settling_wave 0.0 1.65 0.1e-6 1.2e-6 1]]
set wake [model::wake_us $rows]
check "coarse point outside the final window [format %.4f $wake] us" {[near $wake $expected 0.002]}

# Broken waveforms
fails "no release" {model::wake_us [model::read_wave [settling_wave 0.0 1.65 0.1e-6 1.2e-6 0 0]]} "no release*"
fails "settled before the release" {model::wake_us [model::read_wave [settling_wave 1.65 1.65 0.1e-6 1.2e-6]]} "out never leaves*"
fails "garbled waveform" {model::read_wave "0 0.1 0 0\n1e-9 abc 1e-9 0\n"} "waveform value is not a number*"
fails "short waveform line" {model::read_wave "0 0.1\n"} "short waveform line*"
fails "empty waveform" {model::read_wave ""} "waveform has 0 points"

# Worst error over codes, in both orders
lassign [model::wake_error {zero 1.0 plus 2.0} {zero 1.1 plus 1.8}] worst code
check "worst error [format %.3f $worst] % at $code" {[near $worst 11.111 0.001] && $code eq "plus"}
lassign [model::wake_error {plus 2.0 zero 1.0} {plus 1.8 zero 1.1}] worst code
check "worst error, other order" {[near $worst 11.111 0.001] && $code eq "plus"}
lassign [model::wake_error {zero 1.3 plus 2.0} {zero 1.0 plus 2.1}] worst code
check "worst error [format %.3f $worst] % at $code" {[near $worst 30.0 0.001] && $code eq "zero"}
lassign [model::wake_error {plus 2.0 zero 1.3} {plus 2.1 zero 1.0}] worst code
check "worst error, other order" {[near $worst 30.0 0.001] && $code eq "zero"}
lassign [model::wake_error {zero 0.7} {zero 1.0}] worst code
check "model faster than the transistors counts too" {[near $worst 30.0 0.001]}
check "slowest wake last" {[model::slowest {zero 0.95 plus 0.96 minus 1.73}] == 1.73}
check "slowest wake first" {[model::slowest {minus 1.73 plus 0.96 zero 0.95}] == 1.73}
fails "no wake times" {model::slowest {}} "no wake times"
fails "a garbled wake time" {model::slowest {zero 0.95 plus none}} "*not a number"
fails "codes differ" {model::wake_error {zero 1.0} {plus 1.0}} "no model wake at code plus"
fails "no codes" {model::wake_error {} {}} "*codes*"
fails "zero transistor wake" {model::wake_error {zero 1.0} {zero 0.0}} "*not positive"

# Trim range: the smaller side, in both orders, and the mean LSB
lassign [model::trim_range 10.0 12610.0 -11590.0] range lsb
check "range [format %.3f $range] mV, LSB [format %.3f $lsb] uV" {[near $range 11.6 1e-9] && [near $lsb [expr {24200.0 / 254}] 1e-9]}
lassign [model::trim_range 10.0 -12590.0 11610.0] range lsb
check "range, other sign" {[near $range 11.6 1e-9] && [near $lsb [expr {24200.0 / 254}] 1e-9]}
fails "both signs the same way" {model::trim_range 0.0 12000.0 11000.0} "*same way"

# Parameters with known answers
set bias {tail10_us 0.1 tail90_us 0.5394449 line50_us 0.2 line90_us 0.3 ok_us 0.45}
set pair {tail_ua 20.0 drain_v 2.7 tap_v 3.26 a1 15.0 pole_mhz 30.0 load_kohm 50.0 tap_ratio 0.0625}
set trim {drain_half_na 0.0 tap_half_na 200.0}
foreach bit {0 1 2 3} {
    dict set trim drain${bit}_na 0.0
    dict set trim tap${bit}_na [expr {400.0 * 2 ** $bit}]
}
foreach bit {4 5 6} {
    dict set trim drain${bit}_na [expr {400.0 * 2 ** ($bit - 4)}]
    dict set trim tap${bit}_na 0.0
}
set stage2 {a2_db 90 miller_mhz 0.4 unity_mhz 6.0 excess_deg 0.0 cal_mhz 20 out_high_v 3.2 slew_rise 3.0 dead_us 0.35
    slew_fall 2.5 headroom_fall_v 0.4}
set p [model::parameters 27.0 $bias $pair $trim $stage2 {trip_mv 0.25}]
set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
check "slope factor [format %.4f [dict get $p slope_n]]" {[near [dict get $p slope_n] [expr {20e-6 / (2 * 300e-6 * $thermal)}] 1e-6]}
check "tail tau [format %.4f [dict get $p tail_tau_us]] us" {[near [dict get $p tail_tau_us] 0.2 1e-6]}
check "tail delay [format %.4f [dict get $p tail_delay_us]] us" {[near [dict get $p tail_delay_us] [expr {0.1 - 0.2 * log(1 / 0.9)}] 1e-6]}
set weights {}
foreach bit {0 1 2 3 4 5 6} {
    lappend weights [format %.3f [dict get $p weight$bit]]
}
check "weights $weights" {$weights eq "1.000 2.000 4.000 8.000 16.000 32.000 64.000"}
check "half weight" {[near [dict get $p half_weight] 0.5 1e-9]}
check "unit current" {[near [dict get $p unit_ua] 0.4 1e-9]}
check "second pole from the pair alone [format %.3f [dict get $p p2_mhz]] MHz" {[near [dict get $p p2_mhz] 30.0 1e-6]}
check "headroom from the dead time" {[near [dict get $p headroom_v] 1.05 1e-9]}
check "falling slew and headroom kept apart" {[near [dict get $p slew_fall_v_per_us] 2.5 1e-9] && [near [dict get $p headroom_fall_v] 0.4 1e-9]}
check "line delay at 90 %" {[near [dict get $p line_delay_us] 0.3 1e-9]}
check "comparator offset opposes its trip point" {[near [dict get $p comp_offset_mv] -0.25 1e-12]}
fails "missing block figure" {model::parameters 27.0 $bias [dict remove $pair a1] $trim $stage2 {trip_mv 0.25}} "*a1*"
fails "tail times swapped" {model::parameters 27.0 {tail10_us 0.5 tail90_us 0.1 line90_us 0.3 ok_us 0.4} $pair $trim $stage2 {trip_mv 0.25}} "tail rise times out of order"
fails "no unit current" {model::parameters 27.0 $bias $pair [dict replace $trim tap0_na 0.0] $stage2 {trip_mv 0.25}} "bit 0 sinks no current"

puts "measure: $failures of $checks checks failed"
exit [expr {$failures != 0}]
