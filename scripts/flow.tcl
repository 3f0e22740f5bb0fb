#!/usr/bin/env tclsh
# islet_ctrl through the stock OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Read one number from a report line
# Every pattern must match exactly once, so a report with a line missing,
# doubled or holding no number is refused.
proc report_number {text pattern what} {
    set found [regexp -all -line -inline -- $pattern $text]
    set count [expr {[llength $found] / 2}]
    if {$count != 1} {
        error "$what: expected one line, found $count"
    }
    set value [lindex $found 1]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
        error "$what: cannot read '$value' as a number"
    }
    return $value
}

# Read the figures of one corner
proc corner_figures {text} {
    set number {(\S+)}
    set figures [dict create]
    dict set figures setup [report_number $text "^worst slack max $number\$" "setup slack"]
    dict set figures hold [report_number $text "^worst slack min $number\$" "hold slack"]
    dict set figures antennas [report_number $text \
        "^\\\[INFO ANT-0002\\\] Found $number net violations\\.\$" "antenna violations"]
    dict set figures unrouted [report_number $text "^unrouted nets: $number\$" "unrouted nets"]
    dict set figures unannotated [report_number $text "^unannotated drivers: $number\$" "unannotated drivers"]
    dict for {name value} $figures {
        if {$name ni {setup hold} && (![string is integer -strict $value] || $value < 0)} {
            error "$name: '$value' is not a count"
        }
    }
    if {[dict get $figures unannotated] != 0} {
        error "[dict get $figures unannotated] loaded drivers have no parasitics"
    }
    return $figures
}

# Read the detailed router's final violation count
# The log gives the count after the last iteration, and its marker report
# must list exactly as many markers.
proc route_drc_count {log drc_report} {
    set counts [regexp -all -line -inline -- \
        {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $log]
    if {[llength $counts] == 0} {
        error "route log: no violation count"
    }
    set count [lindex $counts end]
    if {![string is integer -strict $count] || $count < 0} {
        error "route log: '$count' is not a count"
    }

    set markers 0
    foreach line [split $drc_report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "violation type: *" $line]} {
            incr markers
        } elseif {$markers == 0 || ![string is space [string index $line 0]]} {
            error "marker report: cannot read '$line'"
        }
    }
    if {$markers != $count} {
        error "route log gives $count violations, the marker report $markers"
    }
    return $count
}

# Pick the worst slack over the corners
proc worst_slack {figures check} {
    set worst {}
    dict for {corner values} $figures {
        set slack [dict get $values $check]
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq {}} {
        error "$check slack: no corner"
    }
    return $worst
}

# Count the violations of the routed block
# Antennas and open nets do not depend on the corner, so the larger of the
# two readings is taken rather than their sum.
proc violation_count {drc figures} {
    set antennas 0
    set unrouted 0
    dict for {corner values} $figures {
        set antennas [expr {max($antennas, [dict get $values antennas])}]
        set unrouted [expr {max($unrouted, [dict get $values unrouted])}]
    }
    if {[dict size $figures] == 0} {
        error "violations: no corner"
    }
    return [expr {$drc + $antennas + $unrouted}]
}

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc main {} {
    global root corners env

    # Check the tools
    foreach tool {make openroad yosys klayout python3 time} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not installed"
        }
    }
    if {![info exists env(FLOW_HOME)]} {
        set env(FLOW_HOME) /opt/orfs/flow
    }
    set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
    if {![file exists $env(FLOW_HOME)/Makefile] || ![file isdirectory $platform]} {
        fail "no ORFS with the ihp-sg13g2 platform under $env(FLOW_HOME)"
    }

    # Start from an empty work area
    set work $root/build/flow
    set design ihp-sg13g2/islet_ctrl/base
    foreach folder {logs objects reports results} {
        file delete -force $work/$folder/ihp-sg13g2/islet_ctrl
    }
    file delete -force $work/measure
    file mkdir $work/measure

    # Run the flow to the final layout
    # MAKEFLAGS is cleared so that a caller's -j cannot raise the flow above
    # its two cores.
    set log $work/make.log
    puts "flow: ORFS from synthesis to final on 2 cores, log in build/flow/make.log"
    set env(MAKEFLAGS) ""
    set started [clock seconds]
    if {[catch {exec make -C $env(FLOW_HOME) -j 1 \
            DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2 \
            finish >& $log}]} {
        catch {puts stderr [exec tail -n 30 $log]}
        fail "ORFS failed, see $log"
    }
    puts "flow: routed in [expr {[clock seconds] - $started}] s"

    # Measure each corner in a session of its own
    set results $work/results/$design
    set figures [dict create]
    foreach {corner library} $corners {
        puts "flow: measuring the $corner corner"
        set report $work/measure/$corner.rpt
        set env(ISLET_ODB) $results/6_final.odb
        set env(ISLET_SPEF) $results/6_final.spef
        set env(ISLET_SDC) $root/flow/islet_ctrl.sdc
        set env(ISLET_LIB) $platform/lib/$library
        foreach path [list $env(ISLET_ODB) $env(ISLET_SPEF) $env(ISLET_LIB)] {
            if {![file exists $path]} {
                fail "$path is missing"
            }
        }
        if {[catch {exec openroad -exit -no_init -no_splash -threads 1 \
                $root/flow/measure.tcl >& $report}]} {
            catch {puts stderr [exec tail -n 20 $report]}
            fail "the $corner measurement failed, see $report"
        }
        if {[catch {dict set figures $corner [corner_figures [read_text $report]]} message]} {
            fail "$corner: $message"
        }
        set values [dict get $figures $corner]
        puts "flow: $corner setup [dict get $values setup] ns, hold [dict get $values hold] ns"
    }

    # Count the violations
    if {[catch {
        set drc [route_drc_count [read_text $work/logs/$design/5_2_route.log] \
            [read_text $work/reports/$design/5_route_drc.rpt]]
        set violations [violation_count $drc $figures]
        set setup [worst_slack $figures setup]
        set hold [worst_slack $figures hold]
    } message]} {
        fail $message
    }
    puts "flow: $drc routing violations after the detailed router"

    puts "violations = $violations"
    puts "setup_ns = $setup"
    puts "hold_ns = $hold"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
