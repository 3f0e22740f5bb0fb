#!/usr/bin/env tclsh
# Long records on the real-number model

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/records_measure.tcl
set out build/records
set corners {tt ss_cold ff_hot}
set vdd(tt) 3.3
set vdd(ss_cold) 3.0
set vdd(ff_hot) 3.6

# Untrimmed offset sigma of the plan's budget, above the 24 raw samples' spread
set sigma_uv 1000.0
set yield_count 1000
set limit_uv 150.0

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

# Check the tools
foreach tool {signoff iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# Take the model's parameters and the decision noise at every corner
# The model bench runs the block simulations, the cal bench's post step the
# .noise of one decision.
file delete -force $out
file mkdir $out
puts "records: running the model and cal benches at [join $corners {, }]"
set started [clock seconds]
# signoff sim exits non-zero on a missed row too, because --corner puts the
# rows of one corner at every corner, so each run is judged by its own files.
if {[catch {exec signoff sim signoff/islet.toml model cal --corner [join $corners ,] --samples 0 \
        -j 6 --out $out/runs 2>@1} log]} {
    puts "records: signoff sim ended non-zero, its rows:"
}
foreach line [split $log \n] {
    if {[string match "row *" $line]} {
        puts "  $line"
    }
}
puts "records: the runs took [expr {[clock seconds] - $started}] s"
foreach corner $corners {
    set parameters($corner) $out/runs/spec/model/$corner/model.params
    if {![file exists $parameters($corner)]} {
        fail "$parameters($corner) is missing"
    }
    if {[catch {read_figure $out/runs/spec/cal/$corner/post.log decision_uv} decision_uv]} {
        fail $decision_uv
    }
    set noise_uv($corner) [expr {$decision_uv / 3.0}]
    puts [format "records: %s decision noise %.1f uV rms" $corner $noise_uv($corner)]
}

# Compile the record bench
set image $out/islet_records.vvp
set sources [list {*}[lsort [glob model/*.sv]] rtl/islet_ctrl.sv model/records/islet_records.sv]
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} log]} {
    puts $log
    fail "iverilog failed"
}

proc record {corner name data args} {
    global image parameters vdd
    puts "records: $name at $corner"
    if {[catch {exec vvp -n $image +params=$parameters($corner) +vdd=$vdd($corner) +record=$name \
            +data=$data {*}$args 2>@1} log] || ![regexp {islet_records: \S+ done} $log]} {
        puts $log
        fail "the $name record at $corner failed"
    }
}

# Trim transfer over every code
foreach corner $corners {
    record $corner transfer $out/transfer_$corner.dat
    set rows($corner) [read_rows $out/transfer_$corner.dat 3]
    set transfer {}
    foreach row $rows($corner) {
        lappend transfer [lrange $row 0 1]
    }
    lassign [transfer_linearity $transfer] lsb dnl inl
    set linearity($corner) [list $lsb $dnl $inl]
}
set table [open $out/trim_transfer.dat w]
puts $table "# code, trim at the input in uV at [join $corners {, }] (model)"
for {set index 0} {$index < 255} {incr index} {
    set line [lindex $rows(tt) $index 0]
    foreach corner $corners {
        lappend line [lindex $rows($corner) $index 1]
    }
    puts $table $line
}
close $table

# Residual across one LSB at ff_hot, as in the design review's case of 20.99 LSB
record ff_hot across_lsb $out/across_lsb_quiet.dat +first_lsb=20 +steps=100 +noise_uv=0
record ff_hot across_lsb $out/across_lsb_noisy.dat +first_lsb=20 +steps=100 +noise_uv=$noise_uv(ff_hot)
set across_quiet [worst_residual [read_rows $out/across_lsb_quiet.dat 4]]
set across_noisy [worst_residual [read_rows $out/across_lsb_noisy.dat 4]]

# A thousand calibrations at each corner
foreach corner $corners {
    record $corner yield $out/yield_$corner.dat +count=$yield_count +seed=2026 +sigma_uv=$sigma_uv \
        +noise_uv=$noise_uv($corner)
    set calibrations [read_rows $out/yield_$corner.dat 4]
    if {[llength $calibrations] != $yield_count} {
        fail "the yield record at $corner holds [llength $calibrations] calibrations"
    }
    set yield($corner) [calibration_yield $calibrations $limit_uv]
    set worst($corner) [worst_residual $calibrations]
}

# Report
puts ""
puts "records: trim transfer, every code (model, weights from the trim block run)"
foreach corner $corners {
    lassign $linearity($corner) lsb dnl inl
    puts [format "  %-8s LSB %6.1f uV, range +-%5.2f mV, DNL %+.3f LSB, INL %+.3f LSB" $corner $lsb \
        [expr {127.5 * $lsb / 1000.0}] $dnl $inl]
}
puts [format "records: residual across 20 to 21 LSB at ff_hot, 101 offsets: %.1f uV worst without noise,\
    %.1f uV with %.1f uV rms of decision noise" $across_quiet $across_noisy $noise_uv(ff_hot)]
puts "records: $yield_count calibrations, offset sigma $sigma_uv uV, limit $limit_uv uV"
foreach corner $corners {
    lassign $yield($corner) share good
    puts [format "  %-8s %4d of %d within the limit (%.1f %%), worst residual %.1f uV" $corner $good \
        $yield_count [expr {100.0 * $share}] $worst($corner)]
}
