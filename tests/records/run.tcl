#!/usr/bin/env tclsh
# Tests of the model records' measurements

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source $root/scripts/records_measure.tcl
set cases $root/tests/cases/records
set failures 0
set count 0

proc expect {name got want tolerance} {
    global failures count
    incr count
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        incr failures
        puts "  FAIL $name: $got, expected $want"
    } else {
        puts "  pass $name: $got"
    }
}

proc expect_error {name script} {
    global failures count
    incr count
    if {[catch {uplevel 1 $script} message]} {
        puts "  pass $name fails: $message"
    } else {
        incr failures
        puts "  FAIL $name: no error, returned $message"
    }
}

# Build a transfer from a trim function of the code
proc make_transfer {body} {
    set transfer {}
    for {set code -127} {$code <= 127} {incr code} {
        lappend transfer [list $code [expr $body]]
    }
    return $transfer
}

puts "records tests: transfer linearity"
lassign [transfer_linearity [make_transfer {$code * 96.0}]] lsb dnl inl
expect "ideal transfer, LSB" $lsb 96.0 1e-9
expect "ideal transfer, DNL" $dnl 0.0 1e-9
expect "ideal transfer, INL" $inl 0.0 1e-9

# A step 30 uV too large at 31 to 32, on a 100 uV LSB
lassign [transfer_linearity [make_transfer {$code * 100.0 + ($code >= 32 ? 30.0 : 0.0)}]] lsb dnl inl
expect "long step at 32, LSB" $lsb [expr {25430.0 / 254}] 1e-6
expect "long step at 32, DNL" $dnl [expr {130.0 / (25430.0 / 254) - 1}] 1e-6
# The line lies above the codes below the step, most at code 31
expect "long step at 32, INL at 31" $inl [expr {15800.0 / (25430.0 / 254) - 158}] 1e-6

# A short step, so the DNL keeps its sign
lassign [transfer_linearity [make_transfer {$code * 100.0 - ($code >= -64 ? 40.0 : 0.0)}]] lsb dnl inl
expect "short step at -64, DNL" $dnl [expr {60.0 / (25360.0 / 254) - 1}] 1e-6

# A bowed transfer, largest deviation mid-scale
lassign [transfer_linearity [make_transfer {$code * 100.0 - 0.01 * ($code * $code - 16129)}]] lsb dnl inl
expect "bowed transfer, INL at mid-scale" $inl [expr {161.29 / 100.0}] 1e-6

puts "records tests: garbled transfers"
expect_error "a missing code" {transfer_linearity [lrange [make_transfer {$code * 96.0}] 1 end]}
expect_error "codes out of order" {
    set transfer [make_transfer {$code * 96.0}]
    transfer_linearity [lreplace $transfer 10 11 [lindex $transfer 11] [lindex $transfer 10]]
}
expect_error "a falling transfer" {transfer_linearity [make_transfer {-$code * 96.0}]}

puts "records tests: worst residual"
expect "negative worst last" [worst_residual {{1 10.0} {2 20.0} {3 -50.0}}] -50.0 1e-9
expect "negative worst first" [worst_residual {{3 -50.0} {2 20.0} {1 10.0}}] -50.0 1e-9
expect "positive worst first" [worst_residual {{1 60.0} {2 -20.0}}] 60.0 1e-9
expect "positive worst last" [worst_residual {{2 -20.0} {1 60.0}}] 60.0 1e-9
expect_error "no calibrations" {worst_residual {}}

puts "records tests: yield"
lassign [calibration_yield {{0 100.0} {1 -149.0} {2 151.0} {3 -200.0}} 150.0] share good
expect "two of four within 150 uV" $good 2 0
expect "share of two of four" $share 0.5 1e-9
lassign [calibration_yield {{0 150.0} {1 -150.0}} 150.0] share good
expect "the limit itself is within" $good 2 0
expect_error "yield of nothing" {calibration_yield {} 150.0}

puts "records tests: reading a figure"
expect "a figure of a run log" [read_figure $cases/run.log decision_uv] 46.7152 1e-9
expect_error "a figure not in the log" {read_figure $cases/run.log vos_uv}
expect_error "a figure that is not a number" {read_figure $cases/run.log after_uv}
expect_error "a missing log" {read_figure $cases/absent.log decision_uv}

puts "records tests: reading rows"
set rows [read_rows $cases/calibrations.dat 4]
expect "rows read" [llength $rows] 3 0
expect "residual of the last row" [lindex $rows end end] -71.25 1e-9
expect_error "a missing file" {read_rows $cases/absent.dat 4}
expect_error "a short row" {read_rows $cases/short_row.dat 4}
expect_error "a field that is not a number" {read_rows $cases/garbled.dat 4}
expect_error "a file of comments only" {read_rows $cases/empty.dat 4}

puts "records tests: $count cases, $failures failed"
exit [expr {$failures != 0}]
