#!/usr/bin/env tclsh
# Datasheet curves

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/records_measure.tcl
set out build/datasheet
set corners {tt ss_cold ff_hot}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc copy_data {from to} {
    if {![file exists $from] || [file size $from] == 0} {
        fail "$from is missing or empty"
    }
    file copy -force $from $to
}

# Check the tools
foreach tool {signoff gnuplot} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set transfer build/records/trim_transfer.dat
if {![file exists $transfer]} {
    fail "$transfer is missing, run make records first"
}

# Run the benches at every corner, with the mismatch samples of the offset rows
file delete -force $out
file mkdir $out
puts "datasheet: running loop, wake, noise, raw and cal at [join $corners {, }], 8 samples for the offsets"
set started [clock seconds]
# signoff sim exits non-zero on a missed row too, because --corner puts the
# rows of one corner at every corner, so each run is judged by its own files.
if {[catch {exec signoff sim signoff/islet.toml loop wake noise raw cal --corner [join $corners ,] \
        --samples 8 -j 8 --out $out/runs 2>@1} log]} {
    puts "datasheet: signoff sim ended non-zero, its rows:"
}
foreach line [split $log \n] {
    if {[string match "row *" $line]} {
        puts "  $line"
    }
}
puts "datasheet: the runs took [expr {[clock seconds] - $started}] s"
set runs $out/runs/spec

# Collect the curves
foreach corner $corners {
    copy_data $runs/loop/$corner/loop_gain.dat $out/loop_gain_$corner.dat
    copy_data $runs/noise/$corner/input_noise.dat $out/input_noise_$corner.dat
    foreach code {zero plus minus} {
        copy_data $runs/wake/$corner/wake_$code $out/wake_${code}_$corner.dat
    }
}
copy_data $runs/cal/tt/calibration.dat $out/calibration_tt.dat
copy_data $transfer $out/trim_transfer.dat

# Tabulate the offsets before and after calibration
set table [open $out/offsets.dat w]
puts $table "# corner_index sample before_uv after_uv"
set index 0
foreach corner $corners {
    for {set sample 1} {$sample <= 8} {incr sample} {
        set run ${corner}_sample_$sample
        if {[catch {read_figure $runs/raw/$run/run.log signed_uv} before]} {
            fail $before
        }
        if {[catch {read_figure $runs/cal/$run/run.log after_uv} after]} {
            fail $after
        }
        puts $table [format "%d %d %.2f %.2f" $index $sample $before $after]
    }
    incr index
}
close $table
copy_data $out/runs/spec/table.md $out/table.md

# Draw the plots
puts "datasheet: drawing the plots into doc/"
if {[catch {exec gnuplot -e "data='$out'; pictures='doc'" scripts/plots.gp 2>@1} log]} {
    puts $log
    fail "gnuplot failed"
}
foreach picture {loop_gain wake calibration offsets trim_transfer input_noise} {
    if {![file exists doc/$picture.png]} {
        fail "gnuplot wrote no doc/$picture.png"
    }
    puts "datasheet: wrote doc/$picture.png"
}
