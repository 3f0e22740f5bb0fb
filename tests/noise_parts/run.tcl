#!/usr/bin/env tclsh
# Noise breakdown against made-up noise plots

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases_dir $root/tests/cases/noise_parts
set outdir $root/build/tests/noise_parts
file delete -force $outdir
file mkdir $outdir
source $root/scripts/noise_parts_lib.tcl
set results {}

# Record a case and its problems
proc report {name problems} {
    lappend ::results $name $problems
    if {[llength $problems] == 0} {
        puts "noise_parts test: $name passed"
    } else {
        puts "noise_parts test: $name FAILED: [join $problems {; }]"
    }
}

proc near {label got want tolerance} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        return [list "$label = $got, expected $want +- $tolerance"]
    }
    return {}
}

proc same {label got want} {
    if {$got ne $want} {
        return [list "$label is '$got', expected '$want'"]
    }
    return {}
}

# Write a noise plot as ngspice writes its binary raw file
# The plot holds the frequencies, the gain from the input to the output, a
# scale of every share at each point (flat when left out), the device
# vectors and their input-referred densities in nV/rtHz, and the vectors of
# the devices' noise sources, which are written but add to no total.
# Options: error (output too low by this fraction at one point, as
# {point fraction}), omit (vectors left out), nan (a vector and a point),
# count and flags (header lines), cut (bytes cut from the end), text (no
# binary section).
proc write_noise_raw {path plot {options {}}} {
    set frequency [dict get $plot frequency]
    set points [llength $frequency]
    set gain [dict get $plot gain]
    set scale [expr {[dict exists $plot scale] ? [dict get $plot scale] : [lrepeat $points 1.0]}]
    set sources [expr {[dict exists $plot sources] ? [dict get $plot sources] : {}}]
    set shares [dict get $plot shares]
    set omit [expr {[dict exists $options omit] ? [dict get $options omit] : {}}]

    # Add up the shares at the output
    set columns [dict create frequency $frequency inoise_spectrum {} onoise_spectrum {}]
    for {set point 0} {$point < $points} {incr point} {
        set sum 0.0
        dict for {name value} $shares {
            set sum [expr {$sum + ($value * [lindex $scale $point]) ** 2}]
        }
        set output [expr {sqrt($sum) * $gain * 1e-9}]
        if {[dict exists $options error] && [lindex [dict get $options error] 0] == $point} {
            set output [expr {$output / (1.0 + [lindex [dict get $options error] 1])}]
        }
        dict lappend columns onoise_spectrum $output
        dict lappend columns inoise_spectrum [expr {$output / $gain}]
    }
    foreach {name value} [concat $shares $sources] {
        set column {}
        foreach factor $scale {
            lappend column [expr {$value * $factor * $gain * 1e-9}]
        }
        dict set columns $name $column
    }
    if {[dict exists $options nan]} {
        lassign [dict get $options nan] name point
        dict set columns $name [lreplace [dict get $columns $name] $point $point NaN]
    }
    foreach name $omit {
        dict unset columns $name
    }

    # Header and values, point by point
    set count [expr {[dict exists $options count] ? [dict get $options count] : [dict size $columns]}]
    set flags [expr {[dict exists $options flags] ? [dict get $options flags] : "real"}]
    set header "Title: made-up noise plot\nDate: none\nPlotname: Noise Spectral Density Curves\n"
    append header "Flags: $flags\nNo. Variables: $count\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name [dict keys $columns] {
        set type [expr {$name eq "frequency" ? "frequency grid=3" : "voltage"}]
        append header "\t$index\t$name\t$type\n"
        incr index
    }
    set data {}
    for {set point 0} {$point < $points} {incr point} {
        foreach name [dict keys $columns] {
            append data [binary format q [lindex [dict get $columns $name] $point]]
        }
    }
    if {[dict exists $options text]} {
        append header "Values:\n"
        set data {}
    } else {
        append header "Binary:\n"
    }
    if {[dict exists $options cut]} {
        set data [string range $data 0 end-[dict get $options cut]]
    }
    set handle [open $path wb]
    puts -nonewline $handle [encoding convertto utf-8 $header]$data
    close $handle
}

# Made-up plots
# The follower has a gain of 2 and shares that fall with frequency. At
# 10 kHz its groups add up to 18 nV/rtHz (12, 8, 6, four of 4, four of 2).
# The transistor M1 has two noise sources that would break the sum if they
# were counted. The preset has a gain of 0.5 and flat densities adding up
# to 15 nV/rtHz (10, 8, 6, 5).
set follower {
    frequency {10 1e4 1e6 1e8}
    gain 2.0
    scale {3.0 1.0 0.5 0.1}
    shares {
        onoise_n.xdut.xpair.xm1.nsg13_hv_nmos 8.48528137423857
        onoise_n.xdut.xpair.xm2.nsg13_hv_nmos 8.48528137423857
        onoise_n.xdut.xstage2.xmnl.nsg13_hv_nmos 5.65685424949238
        onoise_n.xdut.xstage2.xmnr.nsg13_hv_nmos 4.0
        onoise_n.xdut.xstage2.xrml.nrppd 4.0
        onoise_n.xdut.xpair.xrl1.nrppd 6.0
        onoise_rref 4.0
        onoise_rin 4.0
        onoise_n.xdut.xstage2.xmpl.nsg13_hv_pmos 4.0
        onoise_n.xdut.xstage2.xrsl.nrppd 4.0
        onoise_n.xdut.xstage2.xmb1.nsg13_hv_pmos 2.0
        onoise_n.xdut.xbias.xmb1.nsg13_hv_nmos 2.0
        onoise_rpd 2.0
        onoise_n.xdut.xpair.xmt.nsg13_hv_nmos 2.0
    }
    sources {
        onoise_n.xdut.xpair.xm1.nsg13_hv_nmos_flicker 6.0
        onoise_n.xdut.xpair.xm1.nsg13_hv_nmos_thermal 6.0
    }
}
set preset {
    frequency {10 4e5 8e5 1e8}
    gain 0.5
    shares {
        onoise_n.xdut.xpair.xm1.nsg13_hv_nmos 7.07106781186548
        onoise_n.xdut.xpair.xm2.nsg13_hv_nmos 7.07106781186548
        onoise_n.xdut.xpair.xmsp1.nsg13_hv_nmos 8.0
        onoise_n.xdut.xstage2.xmnl.nsg13_hv_nmos 4.24264068711928
        onoise_n.xdut.xstage2.xmnr.nsg13_hv_nmos 4.24264068711928
        onoise_rref 5.0
    }
}

# Expected figures
# At 4e5 Hz the window's sinc squared is 4/pi^2, and at 8e5 Hz and 1e8 Hz
# it is zero, so a flat power p sums to p (199995 (1 + 4/pi^2) + 200000
# 4/pi^2), 362106.87 Hz times p. Three sigma of e nV/rtHz is then
# 1.80526 e uV.
set follower_figures {
    en_nv 18.0 input_pair_nv 12.0 mirror_nv 8.0 pair_loads_nv 6.0 reference_nv 4.0
    source_nv 4.0 folding_nv 4.0 s2_degen_nv 4.0 s2_bias_nv 2.0 bias_nv 2.0
    bench_nv 2.0 pair_tail_nv 2.0
}
set decision_figures {
    decision_uv 27.0789 input_pair_uv 18.0526 switches_uv 14.4421 mirror_uv 10.8316 reference_uv 9.0263
}
set table_order {
    {input pair (M1, M2)} {input and shunt switches} {NMOS mirror (MNL, MNR)} {reference source, 1 kohm}
    {pair loads, rppd} {pair tail (MT)} {stage-two degeneration (RSL, RSR)} {folding sources (MPL, MPR)}
    {stage-two local bias} {bias cell} {input source, 1 kohm} {bench controls and feedback} total
}

# Run a case in this process, an error counted as a problem
# give_up would end the whole test, so it raises an error here instead.
proc give_up {message} {
    error "noise_parts: $message"
}

proc unit {name body} {
    set ::problems {}
    if {[catch {uplevel #0 $body} message]} {
        lappend ::problems "error: $message"
    }
    report $name $::problems
}

proc table_rows {table} {
    set rows {}
    foreach line [lrange [split [string trimright $table \n] \n] 1 end] {
        lappend rows [string trimright [string range $line 0 35]]
    }
    return $rows
}

puts "noise_parts test: sinc squared window"
unit window_weights {
    set weights [window_weights {10 4e5 8e5 1.6e6} 1.25e-6]
    lappend problems {*}[near "weight at 10 Hz" [lindex $weights 0] 1.0 1e-9]
    lappend problems {*}[near "weight at 400 kHz" [lindex $weights 1] [expr {4 / acos(-1) ** 2}] 1e-12]
    lappend problems {*}[near "weight at 800 kHz" [lindex $weights 2] 0.0 1e-12]
    lappend problems {*}[near "weight at 1.6 MHz" [lindex $weights 3] 0.0 1e-12]
}

# A flat density over 10 Hz to 100 MHz
# The sinc squared of a window T integrates to 1/(2 T) from zero to
# infinity. The band leaves out 10 Hz below, where the weight is 1, and the
# tail above F, 1/(2 pi^2 T^2 F), because F falls on a zero of the sine:
# 400000 - 10 - 324.23 Hz. 20 nV/rtHz thus gives 37.9315 uV at three sigma.
unit flat_density_window {
    set frequency {}
    for {set step 0} {$step < 19900} {incr step} {
        lappend frequency [expr {10.0 + 100.0 * $step}]
    }
    for {set step 0} {$step <= 49000} {incr step} {
        lappend frequency [expr {2e6 + 2000.0 * $step}]
    }
    set window 1.25e-6
    set weights [window_weights $frequency $window]
    set closed [expr {1 / (2 * $window) - 10 - 1 / (2 * acos(-1) ** 2 * $window ** 2 * 1e8)}]
    set flat [weighted_sum $frequency $weights [lrepeat [llength $frequency] 1.0]]
    lappend problems {*}[near "flat density, Hz" $flat $closed 1.0]
    set power [weighted_sum $frequency $weights [lrepeat [llength $frequency] 400e-18]]
    lappend problems {*}[near "20 nV/rtHz, three sigma in uV" [expr {3 * sqrt($power) * 1e6}] 37.9315 0.0005]
}

unit trapezoids {
    lappend problems {*}[near "rising row, unit weights" [weighted_sum {0 1 3} {1 1 1} {0 2 6}] 9.0 1e-12]
    lappend problems {*}[near "rising weights, unit row" [weighted_sum {0 1 3} {0 2 6} {1 1 1}] 9.0 1e-12]
    set grid [dict get $preset frequency]
    lappend problems {*}[near "preset grid" [weighted_sum $grid [window_weights $grid 1.25e-6] {1 1 1 1}] 362106.87 0.01]
}

puts "noise_parts test: device groups"
unit group_of {
    set devices [read_devices $cases_dir/cells.spice]
    set leaves [read_leaves $cases_dir/islet_analog.spice]
    lappend problems {*}[same "leaf of xtrim, on a continued line" [dict get $leaves xtrim] islet_trim]
    lappend problems {*}[same "leaf of xroutes" [dict get $leaves xroutes] islet_routes]
    lappend problems {*}[same "xmsp1, on a continued line" [dict get $devices islet_pair xmsp1] {{inp cal_n gp vss} sg13_hv_nmos}]
    lappend problems {*}[same "r1 of the bias cell" [dict get $devices islet_bias r1] {{vbp vdd 10k} r}]
    foreach {leaf name group} {
        islet_pair xm1 input_pair
        islet_pair xm2 input_pair
        islet_pair xrl1 pair_loads
        islet_pair xmt pair_tail
        islet_pair xmcl pair_cascode
        islet_pair xmsp1 switches
        islet_pair xmx other
        islet_trim xmu1 trim_sinks
        islet_trim xmk1 trim_other
        islet_stage2 xmil s2_pair
        islet_stage2 xrsl s2_degen
        islet_stage2 xmt2 s2_tail
        islet_stage2 xmpl folding
        islet_stage2 xmnl mirror
        islet_stage2 xmnr mirror
        islet_stage2 xrml mirror
        islet_stage2 xmpcl s2_cascode
        islet_stage2 xmo output
        islet_stage2 xrz output
        islet_stage2 xcc output
        islet_stage2 xmqo1 miller_sw
        islet_stage2 xmb1 s2_bias
        islet_bias xmb1 bias
        islet_bias r1 bias
        islet_comp xm1 comparator
        islet_ls xm1 shifters
    } {
        lassign [dict get $devices $leaf $name] terminals model
        lappend problems {*}[same "group of $name in $leaf" [group_of $leaf $name $terminals $model] $group]
    }
    lappend problems {*}[same "group of a device of an unknown leaf" [group_of islet_nokit xm1 {a b c vss} sg13_hv_nmos] other]
}

unit classify {
    foreach {vector group} {
        onoise_rref reference
        onoise_rin source
        onoise_rpd bench
        onoise_n.xdut.xpair.xm1.nsg13_hv_nmos input_pair
        onoise_n.xdut.xtrim.xmu1.nsg13_hv_nmos trim_sinks
        onoise_n.xdut.xstage2.xrml.nrppd mirror
        onoise_r.xdut.xbias.r1 bias
        onoise_n.xdut.xlpd.xm1.nsg13_hv_nmos shifters
        onoise_r.xdut.xpair.rfloat6 ties
        onoise_r.xdut.xstage2.rfloat0 ties
        onoise_r.xdut.xpair.rfloatx.r1 other
        onoise_n.xdut.xpair.xm9.nsg13_hv_nmos other
        onoise_n.xdut.xghost.xm1.nsg13_hv_nmos other
        onoise_n.xbench.xm1.nsg13_hv_nmos other
        onoise_n.xdut.xpair other
    } {
        lappend problems {*}[same "group of $vector" [classify $vector] $group]
    }
}

puts "noise_parts test: group sums"
unit follower_sums {
    write_noise_raw $outdir/follower.raw $follower
    set raw [read_raw $outdir/follower.raw]
    lassign $raw names points numbers
    lappend problems {*}[same "vectors read" [llength $names] 19]
    lappend problems {*}[same "points read" $points 4]
    lappend problems {*}[same "first vector" [lindex $names 0] frequency]
    lappend problems {*}[near "frequency of the last point" [lindex $numbers [expr {3 * 19}]] 1e8 1e-6]
    lassign [group_powers $raw follower] frequency input powers
    lappend problems {*}[same "groups" [lsort [dict keys $powers]] \
        {bench bias folding input_pair mirror pair_loads pair_tail reference s2_bias s2_degen source}]
    foreach {group nv} {input_pair 12.0 mirror 8.0 pair_loads 6.0 source 4.0 pair_tail 2.0} {
        set row [dict get $powers $group]
        lappend problems {*}[near "$group at 10 Hz, nV/rtHz" [expr {sqrt([lindex $row 0]) * 1e9}] [expr {3 * $nv}] 1e-6]
        lappend problems {*}[near "$group at 10 kHz, nV/rtHz" [expr {sqrt([lindex $row 1]) * 1e9}] $nv 1e-6]
    }
    lappend problems {*}[near "input at 10 kHz, nV/rtHz" [expr {[lindex $input 1] * 1e9}] 18.0 1e-6]
    lappend problems {*}[same "10 kHz point" [ten_khz_point $frequency] 1]
    lappend problems {*}[same "10 kHz point within 1 Hz" [ten_khz_point {10 9999.5 1e8}] 1]
}

# The same plot with its vectors in the reverse order
unit reversed_vectors {
    set reversed $follower
    foreach key {shares sources} {
        set vectors [dict get $follower $key]
        dict set reversed $key {}
        foreach name [lreverse [dict keys $vectors]] {
            dict set reversed $key $name [dict get $vectors $name]
        }
    }
    write_noise_raw $outdir/reversed.raw $reversed
    lassign [group_powers [read_raw $outdir/reversed.raw] reversed] frequency input reversed_powers
    dict for {group row} $powers {
        lappend problems {*}[near "$group at 10 kHz, reversed" [lindex [dict get $reversed_powers $group] 1] [lindex $row 1] 1e-30]
    }
}

puts "noise_parts test: table order"
unit table_order {
    set density {input_pair 12.0 switches 8.0 mirror 6.0}
    set table [parts_table tt $density {input_pair 9.0 switches 12.0 mirror 3.0} {input_pair 9.0 switches 16.0 mirror 1.0} 15.0 15.0]
    lappend problems {*}[same "rows, switches largest" [table_rows $table] \
        {{input and shunt switches} {input pair (M1, M2)} {NMOS mirror (MNL, MNR)} total}]
    set table [parts_table tt $density {input_pair 12.0 switches 9.0 mirror 3.0} {input_pair 16.0 switches 9.0 mirror 1.0} 15.0 15.0]
    lappend problems {*}[same "rows, input pair largest" [table_rows $table] \
        {{input pair (M1, M2)} {input and shunt switches} {NMOS mirror (MNL, MNR)} total}]
    if {![regexp -line {^input pair \(M1, M2\) +12\.00 +64\.0 +12\.00 +64\.0$} $table]} {
        lappend problems "no row of the input pair with 12.00, 64.0, 12.00, 64.0"
    }
}

# Script runs against the stand-in for ngspice
# Each case copies the script into a root of its own with the stand-in
# core and the project's own noise benches, and gives the stand-in the
# logs and plots it returns. Options: follower and preset (plot changes),
# follower_raw and preset_raw (raw options), logs (deck logs replaced),
# drop (stand-in files deleted), fails (decks that exit 1), unset and path
# (environment).
set rppd_log "resistance = 2480.7\nthermal_ratio = 1.0004\n"
proc run_script {name options} {
    set dir $::outdir/$name
    file mkdir $dir/root/scripts $dir/root/benches $dir/root/spice $dir/run $dir/standin
    foreach file {noise_parts.tcl noise_parts_lib.tcl} {
        file copy $::root/scripts/$file $dir/root/scripts
    }
    foreach bench {noise decision_noise} {
        file copy $::root/benches/$bench.sp $dir/root/benches
    }
    file copy $::cases_dir/islet_analog.spice $dir/root/spice
    write_text $dir/run/corner.spice "* corner header\n"

    # Fill the stand-in's folder
    foreach {deck plot} [list noise_parts $::follower decision_noise_parts $::preset] key {follower preset} {
        if {[dict exists $options $key]} {
            set plot [dict merge $plot [dict get $options $key]]
        }
        set raw_options [expr {[dict exists $options ${key}_raw] ? [dict get $options ${key}_raw] : {}}]
        write_noise_raw $dir/standin/$deck.raw $plot $raw_options
        write_text $dir/standin/$deck.log "Note: made-up $deck run\n"
    }
    write_text $dir/standin/rppd_check.log $::rppd_log
    if {[dict exists $options logs]} {
        dict for {file text} [dict get $options logs] {
            write_text $dir/standin/$file $text
        }
    }
    if {[dict exists $options fails]} {
        foreach deck [dict get $options fails] {
            write_text $dir/standin/$deck.fails ""
        }
    }
    if {[dict exists $options drop]} {
        foreach file [dict get $options drop] {
            file delete $dir/standin/$file
        }
    }

    # Run it with the environment of signoff sim
    set environment [dict create \
        PATH $::cases_dir:$::env(PATH) \
        NOISE_PARTS_STANDIN $dir/standin \
        PDK_ROOT $dir/pdk \
        SIGNOFF_DIR $dir/run \
        SIGNOFF_HEADER $dir/run/corner.spice \
        SIGNOFF_NETLIST $::cases_dir/cells.spice \
        SIGNOFF_CORNER tt \
        SIGNOFF_TEMP 27]
    if {[dict exists $options path]} {
        dict set environment PATH [dict get $options path]
    }
    set saved [array get ::env]
    array set ::env $environment
    if {[dict exists $options unset]} {
        unset ::env([dict get $options unset])
    }
    set status 0
    if {[catch {exec [info nameofexecutable] $dir/root/scripts/noise_parts.tcl 2>@1} output details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    array set ::env $saved
    write_text $dir/script.log $output
    return [list $status $output $dir]
}

proc figures_of {text} {
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict lappend figures $name $value
    }
    return $figures
}

# A run that must give its figures
proc check_figures {output status expected} {
    set problems {}
    if {$status != 0} {
        lappend problems "exit $status"
    }
    set figures [figures_of $output]
    foreach {figure value} $expected {
        if {![dict exists $figures $figure]} {
            lappend problems "no $figure"
        } else {
            lappend problems {*}[near $figure [dict get $figures $figure] $value 0.0015]
        }
    }
    return $problems
}

# A run that must fail with a reason and no figure
proc rejects {name options pattern} {
    lassign [run_script $name $options] status output
    set problems {}
    if {$status == 0} {
        lappend problems "exit 0"
    }
    if {![regexp -line $pattern $output]} {
        lappend problems "no line like '$pattern'"
    }
    set figures [figures_of $output]
    if {[dict size $figures] > 0} {
        lappend problems "printed [join [dict keys $figures] {, }]"
    }
    if {[regexp -line {^total +} $output]} {
        lappend problems "printed the table"
    }
    report $name $problems
}

puts "noise_parts test: script runs"
unit script_known {
    lassign [run_script known {}] status output dir
    set problems [check_figures $output $status [concat $follower_figures $decision_figures]]
    set rows {}
    set inside 0
    foreach line [split $output \n] {
        if {[string match "group at tt *" $line]} {
            set inside 1
        } elseif {$inside} {
            lappend rows [string trimright [string range $line 0 35]]
            if {[string match total* $line]} {
                break
            }
        }
    }
    lappend problems {*}[same "table rows" $rows [lrange $table_order 0 end]]
    foreach pattern {
        {^noise_parts: an rppd of 2 um by 26 um \(2481 ohm\) gives 1\.000 of 4kTR$}
        {^noise_parts: follower, 14 devices, their shares add up to the output noise within 0\.0000 %$}
        {^noise_parts: preset, 6 devices, their shares add up to the output noise within 0\.0000 %$}
        {^input pair \(M1, M2\) +12\.00 +44\.4 +18\.05 +44\.4$}
        {^input source, 1 kohm +4\.00 +4\.9 +0\.00 +0\.0$}
        {^total +18\.00 +100\.0 +27\.08 +100\.0$}
    } {
        if {![regexp -line $pattern $output]} {
            lappend problems "no line like '$pattern'"
        }
    }

    # Check the files left in the run folder
    regexp -line {^noise .*$} [read_text $root/benches/noise.sp] sweep
    if {[string first "\n$sweep 1\n" [read_text $dir/run/noise_parts.sp]] < 0} {
        lappend problems "noise_parts.sp does not keep the bench's sweep ($sweep) with a summary"
    }
    if {[llength [glob -nocomplain $dir/run/*.raw]] > 0} {
        lappend problems "left [join [glob -nocomplain -tails -directory $dir/run *.raw] {, }] behind"
    }
    set spectra [split [read_text $dir/run/follower_parts.dat] \n]
    lappend problems {*}[same "spectra header" [lindex $spectra 0] \
        "# frequency total bench bias folding input_pair mirror pair_loads pair_tail reference s2_bias s2_degen source"]
    lappend problems {*}[near "input pair at 10 kHz in the spectra" [lindex $spectra 2 5] 12e-9 1e-12]
    lappend problems {*}[same "parts.txt" [read_text $dir/run/parts.txt] \
        [string range $output [string first "group at tt" $output] [string first "en_nv = " $output]-1]]
}

# The largest decision share first, whichever group it is
unit script_switches_largest {
    set shares {
        onoise_n.xdut.xpair.xm1.nsg13_hv_nmos 5.65685424949238
        onoise_n.xdut.xpair.xm2.nsg13_hv_nmos 5.65685424949238
        onoise_n.xdut.xpair.xmsp1.nsg13_hv_nmos 10.0
        onoise_n.xdut.xstage2.xmnl.nsg13_hv_nmos 4.24264068711928
        onoise_n.xdut.xstage2.xmnr.nsg13_hv_nmos 4.24264068711928
        onoise_rref 5.0
    }
    lassign [run_script switches_largest [list preset [list shares $shares]]] status output
    set problems [check_figures $output $status {decision_uv 27.0789 input_pair_uv 14.4421 switches_uv 18.0526}]
    set first [lindex [regexp -inline -line {^group at tt.*\n(.*)$} $output] 1]
    lappend problems {*}[same "first row" [string trimright [string range $first 0 35]] {input and shunt switches}]
}

# The worst point of the sum, first and last
foreach {name point} {first 0 last 3} {
    unit script_sum_within_$name [string map [list NAME $name POINT $point] {
        lassign [run_script sum_within_NAME {follower_raw {error {POINT 0.005}}}] status output
        set problems [check_figures $output $status {en_nv 18.0}]
        if {![regexp -line {^noise_parts: follower, 14 devices, their shares add up to the output noise within 0\.5000 %$} $output]} {
            lappend problems "no sum within 0.5000 %"
        }
    }]
    rejects script_sum_off_$name [list follower_raw [list error [list $point 0.02]]] \
        {follower: the devices' shares add up to the output noise within 2\.0 % only}
}

puts "noise_parts test: broken inputs"
rejects script_lost_device [list preset_raw [list omit onoise_n.xdut.xpair.xmsp1.nsg13_hv_nmos]] \
    {preset: the devices' shares add up to the output noise within 15\.4 % only}
rejects script_no_follower_raw {drop noise_parts.raw} {couldn't open ".*/noise_parts\.raw"}
rejects script_no_preset_raw {drop decision_noise_parts.raw} {couldn't open ".*/decision_noise_parts\.raw"}
rejects script_cut_raw {preset_raw {cut 8}} {decision_noise_parts\.raw holds 280 bytes for 9 vectors of 4 points}
rejects script_garbled_count {follower_raw {count 20}} {noise_parts\.raw lists 19 of its 20 vectors}
rejects script_text_raw {follower_raw {text 1}} {noise_parts\.raw is not a binary raw file}
rejects script_complex_raw {preset_raw {flags complex}} {decision_noise_parts\.raw has no real plot}
rejects script_no_input_vector {follower_raw {omit inoise_spectrum}} {follower: no inoise_spectrum vector}
rejects script_nan_share {preset_raw {nan {onoise_rref 2}}} {preset: onoise_rref is not a number at point 2}
rejects script_short_sweep {follower {frequency {10 1e4 1e6 5e7}}} {follower: the sweep stopped at 5}
rejects script_no_10khz {follower {frequency {10 2e4 1e6 1e8}}} {10 kHz is not a point of the noise sweep}
rejects script_rppd_off [list logs [list rppd_check.log "resistance = 2480.5\nthermal_ratio = 0.93\n"]] \
    {the rppd thermal noise is off by more than 5 %}
rejects script_rppd_nan [list logs [list rppd_check.log "resistance = 2480.5\nthermal_ratio = nan\n"]] \
    {no figure thermal_ratio}
rejects script_deck_fails {fails noise_parts} {ngspice failed on the noise_parts deck}
rejects script_deck_error [list logs [list decision_noise_parts.log "Error: no such vector onoise_spectrum\n"]] \
    {the decision_noise_parts deck reported: Error: no such vector}
rejects script_no_netlist_variable {unset SIGNOFF_NETLIST} {SIGNOFF_NETLIST is not set}
rejects script_no_ngspice [list path $outdir/empty] {ngspice is not installed}

# Devices that no group claims
foreach {case vector} {
    unknown_device onoise_n.xdut.xpair.xm9.nsg13_hv_nmos
    unknown_instance onoise_n.xdut.xghost.xm1.nsg13_hv_nmos
    outside_dut onoise_n.xbench.xm1.nsg13_hv_nmos
} {
    set shares [dict replace [dict get $preset shares] $vector 1.0]
    rejects script_$case [list preset [list shares $shares]] [string map {. \\.} $vector]
}

# Report the cases, with the known misses printed and not failing
source [file join [file dirname [file normalize [info script]]] .. summary.tcl]
set misses [read_known_misses $cases_dir/known_misses]
if {[report_results "noise_parts test:" $outdir $results $misses] > 0} {
    exit 1
}
