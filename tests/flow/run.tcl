#!/usr/bin/env tclsh
# Flow figures against known reports

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source $root/scripts/flow.tcl

set cases $root/tests/cases
set failed 0

proc fixture {name} {
    return [read_text $::cases/$name]
}

# Replace the one line that matches a pattern
proc with_line {text pattern replacement} {
    set count [regsub -line -- $pattern $text $replacement result]
    if {$count != 1} {
        error "fixture: '$pattern' matched $count lines"
    }
    return $result
}

proc corner {text setup hold} {
    set text [with_line $text {^worst slack max .*$} "worst slack max $setup"]
    return [with_line $text {^worst slack min .*$} "worst slack min $hold"]
}

proc expect {name script expected} {
    if {[catch {uplevel #0 $script} result]} {
        puts "flow test: $name FAILED with '$result', expected $expected"
        incr ::failed
    } elseif {$result ne $expected} {
        puts "flow test: $name FAILED with $result, expected $expected"
        incr ::failed
    } else {
        puts "flow test: $name gives $result"
    }
}

proc refuse {name script} {
    if {[catch {uplevel #0 $script} result]} {
        puts "flow test: $name refused ($result)"
    } else {
        puts "flow test: $name FAILED, accepted with $result"
        incr ::failed
    }
}

set slow [fixture flow_slow.rpt]
set fast [fixture flow_fast.rpt]
set route_log [fixture flow_route.log]
set markers [fixture flow_route_drc.rpt]

# Known answer from a routed run
puts "flow test: known answer"
set known [dict create slow [corner_figures $slow] fast [corner_figures $fast]]
expect "setup of the run" {worst_slack $known setup} 61.394
expect "hold of the run" {worst_slack $known hold} 0.130
expect "router count of the run" {route_drc_count $route_log ""} 0
expect "violations of the run" {violation_count 0 $known} 0

# Worst slack in both orders
puts "flow test: worst slack"
set slow_worse [dict create \
    slow [corner_figures [corner $slow 1.250 0.080]] \
    fast [corner_figures [corner $fast 2.500 0.300]]]
set fast_worse [dict create \
    slow [corner_figures [corner $slow 2.500 0.300]] \
    fast [corner_figures [corner $fast 1.250 0.080]]]
expect "setup, slow worse" {worst_slack $slow_worse setup} 1.250
expect "hold, slow worse" {worst_slack $slow_worse hold} 0.080
expect "setup, fast worse" {worst_slack $fast_worse setup} 1.250
expect "hold, fast worse" {worst_slack $fast_worse hold} 0.080

# Negative slack
puts "flow test: negative slack"
set negative [dict create \
    slow [corner_figures [corner $slow -0.420 0.050]] \
    fast [corner_figures [corner $fast 3.000 -0.015]]]
expect "negative setup" {worst_slack $negative setup} -0.420
expect "negative hold" {worst_slack $negative hold} -0.015
set both_negative [dict create \
    slow [corner_figures [corner $slow -0.010 -0.002]] \
    fast [corner_figures [corner $fast -0.300 -0.090]]]
expect "setup, both negative" {worst_slack $both_negative setup} -0.300
expect "hold, both negative" {worst_slack $both_negative hold} -0.090

# Violation count
puts "flow test: violation count"
set three_markers [string map {"= 0." "= 3."} $route_log]
expect "router markers" {route_drc_count $three_markers $markers} 3
proc layout_corner {text antennas unrouted} {
    set text [with_line $text {^\[INFO ANT-0002\].*$} "\[INFO ANT-0002\] Found $antennas net violations."]
    return [with_line $text {^unrouted nets: .*$} "unrouted nets: $unrouted"]
}
set same [dict create \
    slow [corner_figures [layout_corner $slow 2 1]] \
    fast [corner_figures [layout_corner $fast 2 1]]]
expect "router, antennas and open nets" {violation_count 3 $same} 6
set slow_more [dict create \
    slow [corner_figures [layout_corner $slow 2 0]] \
    fast [corner_figures [layout_corner $fast 1 0]]]
set fast_more [dict create \
    slow [corner_figures [layout_corner $slow 0 0]] \
    fast [corner_figures [layout_corner $fast 0 4]]]
expect "antennas, slow reads more" {violation_count 0 $slow_more} 2
expect "open nets, fast reads more" {violation_count 0 $fast_more} 4

# Missing and garbled reports
puts "flow test: missing and garbled reports"
refuse "missing report" {read_text $cases/flow_none.rpt}
refuse "empty report" {corner_figures ""}
refuse "slack of infinity" {corner_figures [corner $slow INF 0.376]}
refuse "slack without a number" {corner_figures [corner $slow 61.394 {}]}
refuse "setup line missing" {corner_figures [with_line $slow {^worst slack max .*$} ""]}
refuse "hold line doubled" {corner_figures "$slow\nworst slack min 0.376\n"}
refuse "antenna line missing" {corner_figures [with_line $slow {^\[INFO ANT-0002\].*$} ""]}
refuse "open net count garbled" {corner_figures [with_line $slow {^unrouted nets: .*$} "unrouted nets: some"]}
refuse "drivers without parasitics" {corner_figures [with_line $slow {^unannotated drivers: .*$} "unannotated drivers: 3"]}
refuse "route log without a count" {route_drc_count [regsub -all -line {^\[INFO DRT-0199\].*$} $route_log ""] ""}
refuse "route count garbled" {route_drc_count [string map {"= 0." "= none."} $route_log] ""}
refuse "markers left at a zero count" {route_drc_count $route_log $markers}
refuse "count without markers" {route_drc_count $three_markers ""}
refuse "marker report garbled" {route_drc_count $three_markers "$markers\nsegmentation fault\n"}
refuse "no corner" {worst_slack {} setup}

# Script without its flow
puts "flow test: script without its flow"
set saved [array get env FLOW_HOME]
set env(FLOW_HOME) $root/build/tests/noflow
set status [catch {exec [info nameofexecutable] $root/scripts/flow.tcl 2>@1} output]
unset env(FLOW_HOME)
array set env $saved
if {$status && [regexp -line {^flow: (no ORFS|\S+ is not installed)} $output]} {
    puts "flow test: script without its flow refused ([lindex [split $output \n] 0])"
} else {
    puts "flow test: script without its flow FAILED: $output"
    incr failed
}

if {$failed > 0} {
    puts "flow test: $failed cases FAILED"
    exit 1
}
puts "flow test: passed"
