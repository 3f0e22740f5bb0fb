#!/usr/bin/env tclsh
# Crossing runs

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config benches/crossings/crossings.toml
set corners {ss_cold_bcs ff_low_hot_bcs ff_low_hot_wcs ss_low_hot_wcs}
set benches {bias loop preset_loop wake comp ls pair trim}
set outdir build/crossings
file mkdir $outdir

# Start one pipeline a bench, each running its corners in turn
set running {}
foreach bench $benches {
    set commands {}
    foreach corner $corners {
        lappend commands "signoff sim $config $bench --corner $corner > $outdir/$bench.$corner.log 2>&1"
    }
    puts "crossings: starting $bench"
    set pipe [open "|sh -c [list [join $commands {; }]] 2>@1"]
    lappend running $pipe
}
foreach pipe $running {
    read $pipe
    catch {close $pipe}
}

# Report each run's figures and missed rows
set failed 0
foreach bench $benches {
    foreach corner $corners {
        set log $outdir/$bench.$corner.log
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {![regexp -line "^$bench $corner: (.*)\$" $text match figures]} {
            puts "$bench $corner: no figures, see $log"
            incr failed
            continue
        }
        puts "$bench $corner: $figures"
        foreach line [regexp -all -inline -line {^row .*missed.*$} $text] {
            puts "    $line"
        }
    }
}
if {$failed > 0} {
    puts "crossings: $failed runs gave no figures"
    exit 1
}
puts "crossings: every run gave its figures"
