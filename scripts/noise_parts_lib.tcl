# Noise by device group, procedures

proc give_up {message} {
    puts stderr "noise_parts: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        give_up "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run a deck in the run folder and return its log
proc run_deck {name} {
    global dir corner
    puts "noise_parts: $name deck at $corner"
    flush stdout
    if {[catch {exec sh -c "cd [list $dir] && ngspice -b $name.sp > $name.log 2>&1"}]} {
        give_up "ngspice failed on the $name deck, see $dir/$name.log"
    }
    set text [read_text [file join $dir $name.log]]
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        give_up "the $name deck reported: $line"
    }
    return $text
}

proc read_figure {text name} {
    set number {[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?}
    if {![regexp -line "^$name = ($number)\$" $text match value]} {
        give_up "no figure $name"
    }
    return $value
}

# Join a netlist's continuation lines
proc logical_lines {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Read the leaves' device lines
# Each device is named by its leaf and instance, with its nodes and model,
# so that the drawn leaves are grouped by their nets like the schematic ones.
proc read_devices {path} {
    set devices [dict create]
    set cell {}
    foreach line [logical_lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            continue
        }
        if {$first eq ".ends"} {
            set cell {}
            continue
        }
        if {$cell eq "" || [string match {[*.]*} $first]} {
            continue
        }
        set terminals {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend terminals $word
        }
        if {[string match {[xX]*} $first]} {
            set model [lindex $terminals end]
            set terminals [lrange $terminals 0 end-1]
        } else {
            set model [string index $first 0]
        }
        dict set devices $cell $first [list $terminals $model]
    }
    return $devices
}

# Map the instances of the analog core to their leaves
proc read_leaves {path} {
    set leaves [dict create]
    set inside 0
    foreach line [logical_lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "islet_analog"}]
        } elseif {$inside && [string match x* [lindex $words 0]]} {
            dict set leaves [lindex $words 0] [lindex $words end]
        }
    }
    return $leaves
}

# Device groups
# Each group has a key for its figures and a name for the table.
set group_names {
    input_pair   {input pair (M1, M2)}
    pair_loads   {pair loads, rppd}
    pair_tail    {pair tail (MT)}
    pair_cascode {pair cascodes (MCL, MCR)}
    switches     {input and shunt switches}
    trim_sinks   {trim unit sinks}
    trim_other   {trim cascodes and switches}
    s2_pair      {stage-two input pair (MIL, MIR)}
    s2_degen     {stage-two degeneration (RSL, RSR)}
    s2_tail      {stage-two tail (MT2)}
    folding      {folding sources (MPL, MPR)}
    mirror       {NMOS mirror (MNL, MNR)}
    s2_cascode   {stage-two cascodes}
    output       {output stage (MO, MS, Rz, Cc)}
    miller_sw    {Miller and preset switches}
    s2_bias      {stage-two local bias}
    bias         {bias cell}
    comparator   {comparator}
    shifters     {level shifters}
    reference    {reference source, 1 kohm}
    source       {input source, 1 kohm}
    bench        {bench controls and feedback}
    ties         {extraction's loose-node ties}
}

# Pick the group of a device from its leaf, nodes and model
proc group_of {leaf name terminals model} {
    lassign $terminals drain gate source
    set mos [string match sg13_* $model]
    switch -- $leaf {
        islet_pair {
            if {$model eq "rppd"} {
                return pair_loads
            }
            if {$gate in {gp gn tail}} {
                return input_pair
            }
            if {$gate eq "vbn"} {
                return pair_tail
            }
            if {$gate eq "vcasn"} {
                return pair_cascode
            }
            if {$gate in {cal cal_n pre pre_n}} {
                return switches
            }
        }
        islet_trim {
            if {$gate eq "vbn"} {
                return trim_sinks
            }
            return trim_other
        }
        islet_stage2 {
            if {$mos && $gate in {dl dr}} {
                return s2_pair
            }
            if {$model eq "rppd" && "tail2" in $terminals} {
                return s2_degen
            }
            if {$mos && $drain eq "tail2"} {
                return s2_tail
            }
            if {$mos && $gate eq "vbp" && $drain in {fl fr}} {
                return folding
            }
            if {$mos && $gate eq "ml" && $drain in {sl sr}} {
                return mirror
            }
            if {$model eq "rppd" && ("msl" in $terminals || "msr" in $terminals)} {
                return mirror
            }
            if {$mos && $gate in {pcas ncas} && $drain in {ml x}} {
                return s2_cascode
            }
            if {$mos && $drain eq "out" && $gate in {x nb}} {
                return output
            }
            if {($model eq "rppd" && "x" in $terminals) || $model eq "cap_cmim"} {
                return output
            }
            if {$mos && $gate in {cal cal_n pre pre_n}} {
                return miller_sw
            }
            return s2_bias
        }
        islet_bias {
            return bias
        }
        islet_comp {
            return comparator
        }
        islet_ls {
            return shifters
        }
    }
    return other
}

# Place a noise vector's device in its group
# ngspice names a device's share onoise_ and its flattened name; an instance
# of a kit device adds the model's inner device (n.xdut.xstage2.xmnl.nsg13_hv_nmos).
proc classify {vector} {
    global leaves devices
    set path [string range $vector 7 end]
    set parts [split $path .]
    if {[llength $parts] == 1} {
        switch -- $path {
            rref {return reference}
            rin {return source}
            default {return bench}
        }
    }
    if {[lindex $parts 1] ne "xdut" || [llength $parts] < 4} {
        return other
    }
    set instance [lindex $parts 2]
    if {![dict exists $leaves $instance]} {
        return other
    }
    set leaf [dict get $leaves $instance]
    set name [lindex $parts 3]

    # Take signoff's 1e15 ohm ties on the loose nodes of a drawn leaf
    if {[string match rfloat* $name] && [llength $parts] == 4} {
        return ties
    }
    if {![dict exists $devices $leaf $name]} {
        return other
    }
    lassign [dict get $devices $leaf $name] terminals model
    return [group_of $leaf $name $terminals $model]
}

# Read an ngspice binary raw file into its names and columns
proc read_raw {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        give_up "$path is not a binary raw file"
    }
    set header [encoding convertfrom utf-8 [string range $data 0 [expr {$marker - 1}]]]
    if {![regexp -line {^No\. Variables:\s*(\d+)} $header match count]
        || ![regexp -line {^No\. Points:\s*(\d+)} $header match points]
        || ![regexp -line {^Flags:\s*real} $header]} {
        give_up "$path has no real plot"
    }
    set names {}
    set reading 0
    foreach line [split $header \n] {
        if {[string match Variables:* $line]} {
            set reading 1
            continue
        }
        if {$reading} {
            set fields [split [string trim $line \t] \t]
            if {[llength $fields] >= 2} {
                lappend names [lindex $fields 1]
            }
        }
    }
    if {[llength $names] != $count} {
        give_up "$path lists [llength $names] of its $count vectors"
    }
    set values [string range $data [expr {$marker + 8}] end]
    if {[string length $values] != 8 * $count * $points} {
        give_up "$path holds [string length $values] bytes for $count vectors of $points points"
    }
    binary scan $values q* numbers
    return [list $names $points $numbers]
}

# Run a noise bench with every device's share saved
# The deck's own circuit and sweep are kept, and its .control is replaced.
proc parts_deck {bench} {
    global root dir
    set lines [split [read_text $root/benches/$bench.sp] \n]
    set body {}
    set sweep {}
    set inside 0
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ".control"} {
            set inside 1
        } elseif {[string trim $line] eq ".endc"} {
            set inside 0
        } elseif {$inside} {
            if {[regexp {^\s*noise\s} $line]} {
                set sweep [string trim $line]
            }
        } elseif {[string trim $line] ne ".end"} {
            lappend body $line
        }
    }
    if {$sweep eq ""} {
        give_up "benches/$bench.sp has no noise line"
    }
    set text "islet $bench by device\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append text [string map [list {$ROOT} $root] [join $body \n]]
    append text "\n.control\n$sweep 1\nsetplot noise1\nwrite ${bench}_parts.raw\n.endc\n.end\n"
    write_text [file join $dir ${bench}_parts.sp] $text
    run_deck ${bench}_parts
    set raw [read_raw [file join $dir ${bench}_parts.raw]]
    file delete [file join $dir ${bench}_parts.raw]
    return $raw
}

# Sum each group's input-referred power at every point
# A device's share is referred to the input by the bench's own gain, the
# ratio of the output to the input density. The shares must add up to the
# output density, which shows that no device was lost or counted twice.
proc group_powers {raw label} {
    lassign $raw names points numbers
    set count [llength $names]
    set column [dict create]
    set index 0
    foreach name $names {
        if {![dict exists $column $name]} {
            dict set column $name $index
        }
        incr index
    }
    foreach needed {frequency inoise_spectrum onoise_spectrum} {
        if {![dict exists $column $needed]} {
            give_up "$label: no $needed vector"
        }
    }
    set frequency {}
    set input {}
    set output {}
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * $count}]
        lappend frequency [lindex $numbers [expr {$base + [dict get $column frequency]}]]
        lappend input [lindex $numbers [expr {$base + [dict get $column inoise_spectrum]}]]
        lappend output [lindex $numbers [expr {$base + [dict get $column onoise_spectrum]}]]
    }
    if {[lindex $frequency end] < 0.999e8} {
        give_up "$label: the sweep stopped at [lindex $frequency end] Hz"
    }

    # Keep a device's own vector, not the ones of its noise sources
    set shares {}
    set index 0
    foreach name $names {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            set parent 0
            set cut [string last _ $name]
            while {$cut > 7} {
                if {[dict exists $column [string range $name 0 [expr {$cut - 1}]]]} {
                    set parent 1
                    break
                }
                set cut [string last _ [string range $name 0 [expr {$cut - 1}]]]
            }
            if {!$parent} {
                lappend shares $name $index
            }
        }
        incr index
    }

    set powers [dict create]
    set others [dict create]
    set sums [lrepeat $points 0.0]
    foreach {name index} $shares {
        set group [classify $name]
        if {![dict exists $powers $group]} {
            dict set powers $group [lrepeat $points 0.0]
        }
        set row [dict get $powers $group]
        set total 0.0
        for {set point 0} {$point < $points} {incr point} {
            set density [lindex $numbers [expr {$point * $count + $index}]]
            if {![string is double -strict $density] || $density != $density} {
                give_up "$label: $name is not a number at point $point"
            }
            set gain [expr {[lindex $output $point] / [lindex $input $point]}]
            lset row $point [expr {[lindex $row $point] + ($density / $gain) ** 2}]
            lset sums $point [expr {[lindex $sums $point] + $density ** 2}]
        }
        dict set powers $group $row
        if {$group eq "other"} {
            dict incr others $name
        }
    }
    set worst 0.0
    for {set point 0} {$point < $points} {incr point} {
        set error [expr {abs(sqrt([lindex $sums $point]) / [lindex $output $point] - 1.0)}]
        set worst [expr {max($worst, $error)}]
    }
    if {$worst > 0.01} {
        give_up [format "%s: the devices' shares add up to the output noise within %.1f %% only" $label [expr {100 * $worst}]]
    }
    puts [format "noise_parts: %s, %d devices, their shares add up to the output noise within %.4f %%" \
        $label [llength [dict keys [dict create {*}$shares]]] [expr {100 * $worst}]]
    if {[dict size $others] > 0} {
        set names [lsort -dictionary [dict keys $others]]
        set shown [join [lrange $names 0 3] {, }]
        if {[llength $names] > 4} {
            append shown ", ..."
        }
        give_up "$label: [llength $names] devices in no group ($shown)"
    }
    return [list $frequency $input $powers]
}

# Keep each group's input-referred density for plots
proc write_spectra {path frequency input powers} {
    set groups [lsort [dict keys $powers]]
    set text "# frequency total [join $groups { }]\n"
    for {set point 0} {$point < [llength $frequency]} {incr point} {
        set row [list [lindex $frequency $point] [lindex $input $point]]
        foreach group $groups {
            lappend row [format %.4e [expr {sqrt([lindex [dict get $powers $group] $point])}]]
        }
        append text [join $row { }] \n
    }
    write_text $path $text
}

# Find the point of 10 kHz in a sweep
proc ten_khz_point {frequency} {
    set point [lsearch -exact -real $frequency 1e4]
    if {$point < 0} {
        set point 0
        while {$point < [llength $frequency] && [lindex $frequency $point] < 9999} {
            incr point
        }
        if {$point >= [llength $frequency] || abs([lindex $frequency $point] - 1e4) > 1} {
            give_up "10 kHz is not a point of the noise sweep"
        }
    }
    return $point
}

# Weigh each frequency by the sinc squared of a window
proc window_weights {frequency window} {
    set pi [expr {acos(-1)}]
    set weights {}
    foreach f $frequency {
        set x [expr {$pi * $f * $window}]
        lappend weights [expr {(sin($x) / $x) ** 2}]
    }
    return $weights
}

proc weighted_sum {frequency weights row} {
    set total 0.0
    for {set k 1} {$k < [llength $frequency]} {incr k} {
        set step [expr {[lindex $frequency $k] - [lindex $frequency [expr {$k - 1}]]}]
        set here [expr {[lindex $row $k] * [lindex $weights $k]}]
        set before [expr {[lindex $row [expr {$k - 1}]] * [lindex $weights [expr {$k - 1}]]}]
        set total [expr {$total + 0.5 * ($here + $before) * $step}]
    }
    return $total
}

# Lay out the table, largest decision share first
proc parts_table {corner density decision variance en_nv decision_uv} {
    global group_names
    set order {}
    foreach {group name} $group_names {
        if {[dict exists $decision $group] || [dict exists $density $group]} {
            set share [expr {[dict exists $variance $group] ? [dict get $variance $group] : 0.0}]
            lappend order [list $group $share]
        }
    }
    set order [lsort -real -decreasing -index 1 $order]
    set table [format "%-36s %14s %8s %14s %8s\n" "group at $corner" "10 kHz nV/rtHz" "share %" "decision uV" "share %"]
    foreach item $order {
        set group [lindex $item 0]
        set nv [expr {[dict exists $density $group] ? [dict get $density $group] : 0.0}]
        set uv [expr {[dict exists $decision $group] ? [dict get $decision $group] : 0.0}]
        append table [format "%-36s %14.2f %8.1f %14.2f %8.1f\n" [dict get $group_names $group] \
            $nv [expr {100 * ($nv / $en_nv) ** 2}] $uv [expr {100 * ($uv / $decision_uv) ** 2}]]
    }
    append table [format "%-36s %14.2f %8.1f %14.2f %8.1f\n" total $en_nv 100.0 $decision_uv 100.0]
    return $table
}

# List the figures, the totals first
proc figure_lines {density decision en_nv decision_uv} {
    global group_names
    set text [format "en_nv = %.3f\n" $en_nv]
    append text [format "decision_uv = %.3f\n" $decision_uv]
    foreach {group name} $group_names {
        if {[dict exists $density $group]} {
            append text [format "%s_nv = %.3f\n" $group [dict get $density $group]]
        }
        if {[dict exists $decision $group]} {
            append text [format "%s_uv = %.3f\n" $group [dict get $decision $group]]
        }
    }
    return $text
}
