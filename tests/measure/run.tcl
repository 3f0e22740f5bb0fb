#!/usr/bin/env tclsh
# Bench measurements against stand-ins

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases_dir $root/tests/cases/measure
set outdir $root/build/tests/measure
file delete -force $outdir
file mkdir $outdir

# Case state
set results {}
set case_dir {}

proc read_text {path} {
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

# Start a case in a folder of its own
proc begin_case {name} {
    set ::case_dir $::outdir/$name
    file mkdir $::case_dir
    write_text $::case_dir/.spiceinit "set num_threads=1\n"
    return $::case_dir
}

# Build a run deck as sign-off does: a comment for the title, the corner
# header ending in the cells, then the deck with the IP's own includes
# replaced by the stand-in
proc write_run_deck {dir bench standin params} {
    set corner [dict merge {temp 27 vdd 3.3 vdd_logic 1.2} $params]
    set lines [split [read_text $::root/$bench] \n]
    set title "* run at [dict get $corner vdd] V, [dict get $corner temp] C"
    set header [list $title ".temp [dict get $corner temp]"]
    dict for {name value} $corner {
        if {$name ne "temp"} {
            lappend header ".param $name=$value"
        }
    }
    lappend header ".include cells.spice"
    set body {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\s*\.include\s+\$ROOT/spice/} $line]} {
            lappend body $line
        }
    }
    set deck [string map [list {$ROOT} $::root] [join [concat $header $body] \n]]
    write_text $dir/run.sp $deck
    set cells {}
    foreach file $standin {
        append cells [read_text $::cases_dir/$file] \n
    }
    write_text $dir/cells.spice $cells
}

# Run a command in a folder, return its exit status and output
proc run_in {dir command {environment {}}} {
    set saved [pwd]
    set saved_env [array get ::env]
    array set ::env $environment
    cd $dir
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    cd $saved
    foreach name [array names ::env] {
        if {![dict exists $saved_env $name]} {
            unset ::env($name)
        }
    }
    array set ::env $saved_env
    return [list $status $output]
}

# Collect every printed figure, in order, under its name
proc figures_of {text} {
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {[string is double -strict $value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# Judge a run against its expected figures, or against a failure
# "rejects PATTERN FIGURE..." asks for a non-zero exit, a line that gives the
# reason, and none of the figures.
proc judge {name status output expect} {
    set problems {}
    set figures [figures_of $output]
    if {[lindex $expect 0] eq "fails"} {
        set printed {}
        foreach figure [lrange $expect 1 end] {
            if {[dict exists $figures $figure]} {
                lappend printed "$figure = [dict get $figures $figure]"
            }
        }
        if {$status == 0 && [llength $printed] > 0} {
            lappend problems "exit 0 with [join $printed {, }]"
        }
        if {$status == 0 && [llength $expect] == 1} {
            lappend problems "exit 0"
        }
    } elseif {[lindex $expect 0] eq "rejects"} {
        if {$status == 0} {
            lappend problems "exit 0"
        }
        if {![regexp -line [lindex $expect 1] $output]} {
            lappend problems "no line like '[lindex $expect 1]'"
        }
        foreach figure [lrange $expect 2 end] {
            if {[dict exists $figures $figure]} {
                lappend problems "printed $figure = [dict get $figures $figure]"
            }
        }
    } elseif {[lindex $expect 0] in {lines fails_with}} {
        if {($status == 0) != ([lindex $expect 0] eq "lines")} {
            lappend problems "exit $status"
        }
        foreach pattern [lrange $expect 1 end] {
            if {![regexp -line $pattern $output]} {
                lappend problems "no line like '$pattern'"
            }
        }
    } else {
        if {$status != 0} {
            lappend problems "exit $status"
        }
        foreach {figure values tolerance} $expect {
            if {![dict exists $figures $figure]} {
                lappend problems "no $figure"
                continue
            }
            set got [dict get $figures $figure]
            if {[llength $got] != [llength $values]} {
                lappend problems "$figure printed [llength $got] times, expected [llength $values]"
                continue
            }
            foreach value $values measured $got {
                if {abs($measured - $value) > $tolerance} {
                    lappend problems "$figure = $measured, expected $value +- $tolerance"
                }
            }
        }
    }
    set ::case_output($name) $output
    lappend ::results $name $problems
    if {[llength $problems] == 0} {
        puts "measure: $name passed"
    } else {
        puts "measure: $name FAILED: [join $problems {; }]"
    }
}

# Deck case: stand-in, parameters, expected figures or a failure
proc deck {name bench standin params expect} {
    set dir [begin_case $name]
    write_run_deck $dir $bench $standin $params
    lassign [run_in $dir {ngspice -b run.sp}] status output
    write_text $dir/run.log $output
    judge $name $status $output $expect
}

# Script case: a set-up procedure that fills the folder and returns the command
proc script {name setup expect} {
    set dir [begin_case $name]
    lassign [{*}$setup $dir] command environment workdir
    if {$workdir eq ""} {
        set workdir $dir
    }
    lassign [run_in $workdir $command $environment] status output
    write_text $dir/script.log $output
    judge $name $status $output $expect
}

source $cases_dir/cases.tcl

# Report the cases, with the known misses printed and not failing
source [file join [file dirname [file normalize [info script]]] .. summary.tcl]
set misses [read_known_misses $cases_dir/known_misses]
if {[report_results "measure:" $outdir $results $misses] > 0} {
    exit 1
}
