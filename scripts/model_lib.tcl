# islet model bench measurements

namespace eval model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Read "name = number" figures from a deck's log; every name must be there once as a number
proc model::read_figures {text names} {
    set figures [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $values] != 2} {
            error "no single figure $name"
        }
        set value [lindex $values 1]
        if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "figure $name is not a number: $value"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# Read a waveform file: time, out and the release share in the last column
proc model::read_wave {text} {
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3} {
            error "short waveform line: $line"
        }
        set row [list [lindex $fields 0] [lindex $fields 1] [lindex $fields end]]
        foreach value $row {
            if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "waveform value is not a number: $line"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 10} {
        error "waveform has [llength $rows] points"
    }
    return $rows
}

# Time from the release (share 0.5, rising) to the last entry of out into
# 0.1 % of its final value, the average of the last 0.5 us
proc model::wake_us {rows} {
    set released ""
    set previous ""
    foreach row $rows {
        lassign $row time out share
        if {$previous ne ""} {
            lassign $previous time0 out0 share0
            if {$share0 < 0.5 && $share >= 0.5} {
                set released [expr {$time0 + ($time - $time0) * (0.5 - $share0) / ($share - $share0)}]
                break
            }
        }
        set previous $row
    }
    if {$released eq ""} {
        error "no release in the waveform"
    }

    # Average out over the last 0.5 us by the trapezoid rule
    set end [lindex $rows end 0]
    set start [expr {$end - 0.5e-6}]
    if {$start <= $released} {
        error "waveform ends too soon after the release"
    }
    set area 0.0
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] > $start} {
            lassign $previous time0 out0
            lassign $row time1 out1
            if {$time0 < $start} {
                set out0 [expr {$out0 + ($out1 - $out0) * ($start - $time0) / ($time1 - $time0)}]
                set time0 $start
            }
            set area [expr {$area + ($time1 - $time0) * ($out1 + $out0) / 2.0}]
        }
        set previous $row
    }
    set final [expr {$area / ($end - $start)}]
    set band [expr {abs(0.001 * $final)}]

    # Find the last time out enters the band after the release
    set settled ""
    set previous ""
    foreach row $rows {
        if {[lindex $row 0] > $released && $previous ne ""} {
            lassign $previous time0 out0
            lassign $row time out
            set error0 [expr {abs($out0 - $final) - $band}]
            set error1 [expr {abs($out - $final) - $band}]
            if {$error0 > 0 && $error1 <= 0} {
                set settled [expr {$time0 + ($time - $time0) * $error0 / ($error0 - $error1)}]
            }
        }
        set previous $row
    }
    if {$settled eq ""} {
        error "out never leaves the 0.1 % band after the release"
    }
    return [expr {($settled - $released) * 1e6}]
}

# Largest relative error of the model against the transistors, over codes
proc model::wake_error {model_us transistor_us} {
    if {[dict size $model_us] == 0 || [dict size $model_us] != [dict size $transistor_us]} {
        error "the model and the transistors have different codes"
    }
    set worst -1.0
    set worst_code ""
    dict for {code transistor} $transistor_us {
        if {![dict exists $model_us $code]} {
            error "no model wake at code $code"
        }
        if {$transistor <= 0} {
            error "transistor wake at code $code is not positive"
        }
        set error [expr {abs([dict get $model_us $code] - $transistor) / $transistor * 100.0}]
        if {$error > $worst} {
            set worst $error
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}

# Slowest wake of a dict of code and time
proc model::slowest {wake_us} {
    if {[dict size $wake_us] == 0} {
        error "no wake times"
    }
    set slowest ""
    dict for {code wake} $wake_us {
        if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $wake]} {
            error "wake at code $code is not a number"
        }
        if {$slowest eq "" || $wake > $slowest} {
            set slowest $wake
        }
    }
    return $slowest
}

# Trim range at the input (the smaller side at full code) and mean LSB, from residuals in uV
proc model::trim_range {zero plus minus} {
    set up [expr {abs($plus - $zero)}]
    set down [expr {abs($minus - $zero)}]
    if {($plus - $zero) * ($minus - $zero) >= 0} {
        error "full codes of both signs move the offset the same way"
    }
    set range_mv [expr {($up < $down ? $up : $down) / 1000.0}]
    set lsb_uv [expr {abs($plus - $minus) / 254.0}]
    return [list $range_mv $lsb_uv]
}

# Model parameters from the block figures
proc model::parameters {temp bias pair trim stage2 comp} {
    variable boltzmann
    variable charge
    set thermal [expr {$boltzmann * ($temp + 273.15) / $charge}]
    set p [dict create temp_c $temp]

    # Bias: delayed first-order rises from the 10/90 % times, the line as a step at 90 %
    set tail10 [dict get $bias tail10_us]
    set tail90 [dict get $bias tail90_us]
    if {$tail90 <= $tail10 || $tail10 < 0} {
        error "tail rise times out of order"
    }
    set tau [expr {($tail90 - $tail10) / log(9.0)}]
    dict set p tail_tau_us $tau
    dict set p tail_delay_us [expr {$tail10 - $tau * log(1.0 / 0.9)}]
    dict set p line_delay_us [dict get $bias line90_us]
    dict set p line_tau_us 0.0
    dict set p ok_us [dict get $bias ok_us]

    # Pair: gm1 = A1/R, and the slope factor from gm1 = Itail/(2 n UT)
    set load_kohm [dict get $pair load_kohm]
    set tail_ua [dict get $pair tail_ua]
    set gm1 [expr {[dict get $pair a1] / ($load_kohm * 1e3)}]
    dict set p tail_ua $tail_ua
    dict set p load_kohm $load_kohm
    dict set p tap_ratio [dict get $pair tap_ratio]
    dict set p slope_n [expr {$tail_ua * 1e-6 / (2.0 * $gm1 * $thermal)}]

    # Trim: each bit in drain-referred units of bit 0
    set ratio [dict get $pair tap_ratio]
    set unit [dict get $trim tap0_na]
    if {$unit <= 0} {
        error "bit 0 sinks no current"
    }
    dict set p unit_ua [expr {$unit / 1000.0}]
    foreach bit {0 1 2 3 4 5 6} {
        set current [expr {[dict get $trim drain${bit}_na] + $ratio * [dict get $trim tap${bit}_na]}]
        dict set p weight$bit [expr {$current / ($ratio * $unit)}]
    }
    set current [expr {[dict get $trim drain_half_na] + $ratio * [dict get $trim tap_half_na]}]
    dict set p half_weight [expr {$current / ($ratio * $unit)}]

    # Second stage: the effective second pole keeps the excess phase of both stages at the UGB
    set unity [dict get $stage2 unity_mhz]
    set excess [expr {[dict get $stage2 excess_deg] * acos(-1) / 180.0 \
        + atan($unity / [dict get $pair pole_mhz])}]
    dict set p miller_mhz [dict get $stage2 miller_mhz]
    dict set p cal_mhz [dict get $stage2 cal_mhz]
    dict set p a2_db [dict get $stage2 a2_db]
    dict set p p2_mhz [expr {$unity / tan($excess)}]
    dict set p slew_v_per_us [dict get $stage2 slew_rise]
    dict set p slew_fall_v_per_us [dict get $stage2 slew_fall]
    dict set p headroom_v [expr {[dict get $stage2 dead_us] * [dict get $stage2 slew_rise]}]
    dict set p headroom_fall_v [dict get $stage2 headroom_fall_v]
    dict set p out_high_v [dict get $stage2 out_high_v]

    # Comparator: the input that first reads 1 is the offset with its sign reversed
    dict set p comp_offset_mv [expr {-[dict get $comp trip_mv]}]
    return $p
}

# Write a parameter file of "name value" lines
proc model::write_parameters {file parameters} {
    set handle [open $file w]
    dict for {name value} $parameters {
        puts $handle [format "%s %.6g" $name $value]
    }
    close $handle
}
