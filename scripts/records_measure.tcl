# Measurements of the model records

# Read one figure printed as "name = number" in a run log
# A plain decimal pattern, because string is double also takes nan, inf and hex.
proc read_figure {path name} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)\$" $text match value] || ![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "no figure $name in $path"
    }
    return $value
}

# Read rows of numbers, skipping comments; a short or garbled row is an error
proc read_rows {path columns} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != $columns} {
            close $handle
            error "$path line $number has [llength $line] fields, not $columns"
        }
        foreach field $line {
            if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                close $handle
                error "$path line $number: $field is not a number"
            }
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# Largest step error and largest deviation from the end-point line, in LSB
# The transfer is a list of {code trim_uv}, every code from -127 to 127 in order.
proc transfer_linearity {transfer} {
    if {[llength $transfer] != 255} {
        error "the transfer has [llength $transfer] codes, not 255"
    }
    set first [lindex $transfer 0]
    set last [lindex $transfer end]
    if {[lindex $first 0] != -127 || [lindex $last 0] != 127} {
        error "the transfer does not run from -127 to 127"
    }
    set lsb [expr {([lindex $last 1] - [lindex $first 1]) / 254.0}]
    if {$lsb <= 0} {
        error "the transfer does not rise"
    }
    set dnl 0.0
    set inl 0.0
    set previous {}
    foreach row $transfer {
        lassign $row code trim
        if {$previous ne ""} {
            lassign $previous last_code last_trim
            if {$code != $last_code + 1} {
                error "code $code follows $last_code"
            }
            set step [expr {($trim - $last_trim) / $lsb - 1.0}]
            if {abs($step) > abs($dnl)} {
                set dnl $step
            }
        }
        set deviation [expr {($trim - [lindex $first 1]) / $lsb - ($code + 127)}]
        if {abs($deviation) > abs($inl)} {
            set inl $deviation
        }
        set previous $row
    }
    return [list $lsb $dnl $inl]
}

# Largest residual of a list of calibrations, each {... residual_uv} last
proc worst_residual {calibrations} {
    if {[llength $calibrations] == 0} {
        error "no calibrations"
    }
    set worst 0.0
    foreach row $calibrations {
        set residual [lindex $row end]
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    return $worst
}

# Share of calibrations whose residual is within the limit, and the count
proc calibration_yield {calibrations limit_uv} {
    if {[llength $calibrations] == 0} {
        error "no calibrations"
    }
    set good 0
    foreach row $calibrations {
        if {abs([lindex $row end]) <= $limit_uv} {
            incr good
        }
    }
    return [list [expr {double($good) / [llength $calibrations]}] $good]
}
