#!/usr/bin/env tclsh
# Node excursions and device voltages of a transient

# Terminal names of the kit's devices, in the order of their element lines
set kit_terminals {
    mos {d g s b}
    rppd {1 bn 2 dt}
}

# Figure names of the device groups
set group_figures {
    hv_mos hv_mos_v
    lv_mos lv_mos_v
    rppd rppd_v
    cmim cmim_v
    capacitor capacitor_v
    resistor resistor_v
    inductor inductor_v
    diode diode_v
    source source_v
    xspice xspice_v
}

# Read a binary raw file of ngspice
# Returns a dict with the variable names and kinds, the point count and the
# data.
proc read_waveform {path} {
    if {![file exists $path]} {
        error "the waveform $path is missing"
    }

    # Read the header line by line, then the data whole
    set handle [open $path rb]
    set header {}
    set found 0
    while {[gets $handle line] >= 0} {
        if {$line eq "Binary:"} {
            set found 1
            break
        }
        lappend header [encoding convertfrom iso8859-1 $line]
    }
    set data [read $handle]
    close $handle
    if {!$found} {
        error "$path has no binary data section"
    }

    # Read the counts and the variables
    set count -1
    set points -1
    set flags ""
    set names {}
    set kinds {}
    set in_variables 0
    foreach line $header {
        if {$in_variables} {
            if {$line eq ""} {
                continue
            }
            if {![regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line match index name kind] || $index != [llength $names]} {
                error "$path has a garbled variable line: $line"
            }
            lappend names $name
            lappend kinds $kind
            continue
        }
        switch -regexp -matchvar match -- $line {
            {^No\. Variables:\s*(\d+)\s*$} {set count [lindex $match 1]}
            {^No\. Points:\s*(\d+)\s*$} {set points [lindex $match 1]}
            {^Flags:\s*(.*)$} {set flags [string trim [lindex $match 1]]}
            {^Variables:\s*$} {set in_variables 1}
        }
    }
    if {$count < 1 || $points < 1} {
        error "$path has no variable or point count"
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] variables, not $count"
    }
    if {$flags ne "real"} {
        error "$path holds '$flags' data, not real"
    }
    if {[lindex $names 0] ne "time"} {
        error "$path is not a transient: its first variable is [lindex $names 0]"
    }
    set expected [expr {$points * $count * 8}]
    set length [string length $data]
    if {$length != $expected} {
        error "$path holds $length bytes of data, not $expected for $points points of $count variables"
    }
    return [dict create names $names kinds $kinds points $points count $count data $data]
}

# Values of one point, with ground appended as the last entry
proc waveform_point {waveform point} {
    set count [dict get $waveform count]
    set start [expr {$point * $count * 8}]
    binary scan [dict get $waveform data] @${start}q$count values
    lappend values 0.0
    return $values
}

# Index of each node voltage by node name, ground included
proc node_indices {waveform} {
    set indices [dict create 0 [dict get $waveform count]]
    set index 0
    foreach name [dict get $waveform names] kind [dict get $waveform kinds] {
        if {$kind eq "voltage"} {
            if {[regexp {^v\((.*)\)$} $name match node]} {
                set name $node
            }
            dict set indices $name $index
        }
        incr index
    }
    return $indices
}

# Strip a subcircuit path's last part
proc parent_path {name} {
    set cut [string last . $name]
    if {$cut < 0} {
        return $name
    }
    return [string range $name 0 $cut-1]
}

# Strip the element letter that ngspice puts before a flattened name
proc element_path {name} {
    if {[regexp {^[a-z]\.(.*)$} $name match path]} {
        return $path
    }
    return $name
}

# Read the flattened netlist that ngspice's "listing e" prints
# Returns a list of devices, each a dict of name, type, group and
# terminals (a list of label and node), and a list of thermal nodes.
proc read_devices {path} {
    global kit_terminals
    if {![file exists $path]} {
        error "the device list $path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set devices {}
    set thermal {}
    set series {}
    set models {}
    set bridges {}
    set titled 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*\d+ : (.*)$} $line match card]} {
            # ngspice prints the title alone, with no line number, once
            if {!$titled && [llength $devices] == 0 && [string index $line 0] eq "\t"} {
                set titled 1
                continue
            }
            error "$path line $number is not a listing line: [string range $line 0 79]"
        }
        set tokens [regexp -all -inline {\S+} $card]
        set name [string tolower [lindex $tokens 0]]
        set first [string index $name 0]

        # Skip the title, comments and control cards
        if {$first eq "*"} {
            continue
        }
        if {$first eq "."} {
            if {$name ni {.model .options .option .end .temp .param .global .func .ic .nodeset .csparam}} {
                error "$path line $number has an unknown card $name"
            }
            if {$name eq ".model"} {
                lappend models [string tolower [lindex $tokens 1]]
            }
            continue
        }

        # Classify the element
        switch -- $first {
            n {
                set model_at -1
                for {set index 1} {$index < [llength $tokens]} {incr index} {
                    set model [lindex [split [lindex $tokens $index] :] end]
                    if {[regexp {^sg13g2_(hv|lv)_(nmos|pmos)_psp$} $model match voltage polarity]} {
                        set type sg13_${voltage}_$polarity
                        set group ${voltage}_mos
                        set labels [dict get $kit_terminals mos]
                        set model_at $index
                        break
                    }
                    if {$model eq "res_rppd"} {
                        set type rppd
                        set group rppd
                        set labels [dict get $kit_terminals rppd]
                        set model_at $index
                        break
                    }
                }
                if {$model_at < 0} {
                    error "$path line $number has an unknown device: [string range $card 0 119]"
                }
                set nodes [lrange $tokens 1 $model_at-1]
                if {[llength $nodes] != [llength $labels]} {
                    error "$path line $number: $type has [llength $nodes] terminals, not [llength $labels]"
                }
                set terminals {}
                foreach label $labels node $nodes {
                    if {$label eq "dt"} {
                        lappend thermal $node
                    } else {
                        lappend terminals $label $node
                    }
                }
                lappend devices [dict create name [parent_path [element_path $name]] type $type group $group terminals $terminals]
            }
            c - r - l - d - v - i - b {
                if {[llength $tokens] < 4} {
                    error "$path line $number has too few fields: $card"
                }
                lassign $tokens - plus minus value
                set type [dict get {c capacitor r resistor l inductor d diode v source i source b source} $first]
                set group $type
                set path_name [element_path $name]
                if {$first eq "c" && [lindex [split $value :] end] eq "cmim_core"} {
                    set type cap_cmim
                    set group cmim
                    set path_name [parent_path $path_name]
                    lappend devices [dict create name $path_name type $type group $group terminals [list plus $plus minus $minus]]
                    continue
                }
                if {$first eq "r"} {
                    lappend series [llength $devices]
                }
                lappend devices [dict create name $path_name type $type group $group terminals [list 1 $plus 2 $minus]]
            }
            a {
                # Only the analog ports are in the waveform, so the nodes
                # are resolved there.
                lappend bridges $number [string tolower [lindex $tokens end]]
                set nodes {}
                foreach token [lrange $tokens 1 end-1] {
                    if {$token ni {[ ]} && ![string match %* $token]} {
                        lappend nodes $token
                    }
                }
                set terminals {}
                set index 0
                foreach node $nodes {
                    lappend terminals [incr index] $node
                }
                lappend devices [dict create name [element_path $name] type xspice group xspice terminals $terminals analog_only 1]
            }
            default {
                error "$path line $number has an unknown device: [string range $card 0 119]"
            }
        }
    }

    # Check that each XSPICE line ends in its model
    # ngspice cuts listing lines at 4096 characters, which leaves the kit's
    # model cards short, and would leave a long XSPICE line without its model.
    foreach {number model} $bridges {
        if {$model ni $models} {
            error "$path line $number does not end in a model: it may have been cut"
        }
    }

    # Join the series resistor of each MIM capacitor to it
    # The kit's cap_cmim is a 55 mohm resistor into the capacitor, so the
    # capacitor element alone sits on an inner node.
    set capacitors {}
    set index 0
    foreach device $devices {
        if {[dict get $device type] eq "cap_cmim"} {
            dict set capacitors [dict get $device name] $index
        }
        incr index
    }
    set joined {}
    foreach index $series {
        set resistor [lindex $devices $index]
        set owner [parent_path [dict get $resistor name]]
        if {[dict exists $capacitors $owner] && [dict get $resistor name] eq "$owner.r1"} {
            set at [dict get $capacitors $owner]
            set capacitor [lindex $devices $at]
            set inner [dict get $capacitor terminals plus]
            set outer [dict get $resistor terminals 1]
            if {[dict get $resistor terminals 2] ne $inner} {
                error "$path: the series resistor of $owner does not meet its capacitor"
            }
            dict set capacitor terminals plus $outer
            lset devices $at $capacitor
            lappend joined $index
        }
    }
    foreach index [lsort -integer -decreasing $joined] {
        set devices [lreplace $devices $index $index]
    }

    if {[llength $devices] == 0} {
        error "$path lists no devices"
    }
    return [list $devices $thermal]
}

# Largest excursions beyond the rails and largest terminal voltages
# supplies are the nodes of the upper rails, of which the highest counts at
# each point; vss is the lower rail. Only devices whose names start with
# scope are measured. Nodes of the compact models (names with #) and the
# thermal nodes of resistors are not circuit nodes and are left out.
proc measure_stress {waveform devices thermal supplies vss scope} {
    set indices [node_indices $waveform]
    set points [dict get $waveform points]

    # Find the rails
    set supply_indices {}
    foreach supply $supplies {
        if {![dict exists $indices $supply]} {
            error "the supply $supply is not in the waveform"
        }
        lappend supply_indices [dict get $indices $supply]
    }
    if {![dict exists $indices $vss]} {
        error "the lower rail $vss is not in the waveform"
    }
    set vss_index [dict get $indices $vss]

    # Choose the circuit nodes
    set node_names {}
    set node_list {}
    set internal 0
    dict for {node index} $indices {
        if {$node eq "0"} {
            continue
        }
        if {[string first # $node] >= 0 || $node in $thermal} {
            incr internal
            continue
        }
        lappend node_names $node
        lappend node_list $index
    }

    # Resolve the terminals of the devices in scope
    set measured {}
    set terminal_lists {}
    set skipped 0
    foreach device $devices {
        set name [dict get $device name]
        if {$scope ne "" && ![string match $scope.* $name]} {
            continue
        }
        set terminals {}
        set index_list {}
        foreach {label node} [dict get $device terminals] {
            if {[dict exists $indices $node]} {
                lappend terminals $label $node
                lappend index_list [dict get $indices $node]
            } elseif {![dict exists $device analog_only]} {
                error "terminal $label of $name, node $node, is not in the waveform"
            }
        }
        if {[llength $index_list] < 2} {
            incr skipped
            continue
        }
        dict set device terminals $terminals
        lappend measured $device
        lappend terminal_lists $index_list
    }
    if {[llength $measured] == 0} {
        error "no device of the waveform is in $scope"
    }

    # Scan every point
    set node_above [lrepeat [llength $node_list] 0.0]
    set node_above_point [lrepeat [llength $node_list] 0]
    set node_below [lrepeat [llength $node_list] 0.0]
    set node_below_point [lrepeat [llength $node_list] 0]
    set device_worst [lrepeat [llength $measured] -1.0]
    set device_point [lrepeat [llength $measured] 0]
    set last_time -Inf
    set point 0
    # Report a value that is not a number with the point where it was found
    if {[catch {
        for {set point 0} {$point < $points} {incr point} {
            set values [waveform_point $waveform $point]
            set time [lindex $values 0]
            if {!($time >= $last_time)} {
                error "time runs back or is not a number ($time s)"
            }
            set last_time $time
            set top [tcl::mathfunc::max {*}[lmap index $supply_indices {lindex $values $index}]]
            set bottom [lindex $values $vss_index]

            set position 0
            foreach index $node_list {
                set value [lindex $values $index]
                set above [expr {$value - $top}]
                set below [expr {$bottom - $value}]
                if {$above > [lindex $node_above $position]} {
                    lset node_above $position $above
                    lset node_above_point $position $point
                }
                if {$below > [lindex $node_below $position]} {
                    lset node_below $position $below
                    lset node_below_point $position $point
                }
                incr position
            }

            set position 0
            foreach index_list $terminal_lists {
                set levels [lmap index $index_list {lindex $values $index}]
                set spread [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
                if {$spread > [lindex $device_worst $position]} {
                    lset device_worst $position $spread
                    lset device_point $position $point
                }
                incr position
            }
        }
    } message]} {
        error "the waveform is garbled at point $point: $message"
    }

    # Collect the excursions, worst first
    # A node can leave the rails on both sides, and each side is listed.
    set nodes {}
    foreach name $node_names above $node_above above_point $node_above_point below $node_below below_point $node_below_point {
        if {$above > 0} {
            lappend nodes [list $above above [lindex [waveform_point $waveform $above_point] 0] $name]
        }
        if {$below > 0} {
            lappend nodes [list $below below [lindex [waveform_point $waveform $below_point] 0] $name]
        }
    }
    set nodes [lsort -real -decreasing -index 0 $nodes]

    # Name the terminal pair at each device's worst point
    set results {}
    foreach device $measured index_list $terminal_lists worst $device_worst point $device_point {
        set values [waveform_point $waveform $point]
        set high {}
        set low {}
        foreach {label node} [dict get $device terminals] index $index_list {
            set level [lindex $values $index]
            if {$high eq "" || $level > [lindex $high 2]} {
                set high [list $label $node $level]
            }
            if {$low eq "" || $level < [lindex $low 2]} {
                set low [list $label $node $level]
            }
        }
        dict set device voltage $worst
        dict set device time [lindex $values 0]
        dict set device high $high
        dict set device low $low
        lappend results [list $worst $device]
    }
    set results [lmap entry [lsort -real -decreasing -index 0 $results] {lindex $entry 1}]

    return [dict create nodes $nodes node_count [llength $node_list] devices $results skipped $skipped internal $internal]
}

# Check that a figure is a finite number
proc finite {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what is not a finite number ($value)"
    }
    return $value
}

# Print the figures and the worst nodes and devices
# listed is how many nodes, and devices of each group, to list.
proc report_stress {result listed} {
    global group_figures
    set nodes [dict get $result nodes]
    set devices [dict get $result devices]
    puts "stress: [dict get $result node_count] circuit nodes, [dict get $result internal] model and thermal nodes left out"
    puts "stress: [llength $devices] devices measured, [dict get $result skipped] XSPICE devices with fewer than two analog ports left out"

    # Check every figure before printing any
    set groups {}
    foreach device $devices {
        finite [dict get $device voltage] "the voltage of [dict get $device name]"
        dict lappend groups [dict get $device group] $device
    }
    foreach node $nodes {
        finite [lindex $node 0] "the excursion of [lindex $node 3]"
    }

    # Print the node excursions
    if {[llength $nodes] == 0} {
        puts "beyond_rails_v = 0.0000"
        puts "stress: no node goes beyond the rails"
    } else {
        lassign [lindex $nodes 0] excursion side time name
        puts [format "beyond_rails_v = %.4f" $excursion]
        puts [format "stress: worst node %s, %.4f V %s the rails at %.4f us" $name $excursion $side [expr {$time * 1e6}]]
        puts "stress: [llength $nodes] excursions beyond the rails, worst first"
        foreach node [lrange $nodes 0 $listed-1] {
            lassign $node excursion side time name
            puts [format "stress:   %8.4f V %-5s at %9.4f us  %s" $excursion $side [expr {$time * 1e6}] $name]
        }
    }

    # Print each group of devices
    dict for {group figure} $group_figures {
        if {![dict exists $groups $group]} {
            continue
        }
        set members [dict get $groups $group]
        set worst [lindex $members 0]
        puts [format "%s = %.4f" $figure [dict get $worst voltage]]
        puts "stress: [llength $members] devices in $group, worst first"
        foreach device [lrange $members 0 $listed-1] {
            lassign [dict get $device high] high_label high_node
            lassign [dict get $device low] low_label low_node
            puts [format "stress:   %8.4f V %s-%s at %9.4f us  %s (%s), %s on %s, %s on %s" \
                [dict get $device voltage] $high_label $low_label [expr {[dict get $device time] * 1e6}] \
                [dict get $device name] [dict get $device type] $high_label $high_node $low_label $low_node]
        }
    }
}

# Command line
# tclsh scripts/stress.tcl ?-supplies LIST? ?-vss NODE? ?-scope PREFIX? ?-list N? WAVEFORM DEVICES
proc stress_main {arguments} {
    set supplies {vdd vdd_logic}
    set vss 0
    set scope ""
    set listed 10
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -supplies {set supplies $value}
            -vss {set vss $value}
            -scope {set scope $value}
            -list {set listed $value}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] != 2} {
        error "usage: stress.tcl ?-supplies LIST? ?-vss NODE? ?-scope PREFIX? ?-list N? WAVEFORM DEVICES"
    }
    lassign $arguments waveform_path device_path
    lassign [read_devices $device_path] devices thermal
    set waveform [read_waveform $waveform_path]
    puts "stress: [dict get $waveform points] points of [dict get $waveform count] variables, [llength $devices] devices listed"
    set result [measure_stress $waveform $devices $thermal $supplies $vss $scope]
    report_stress $result $listed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress_main $argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
