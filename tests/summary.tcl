# Test summary with known misses

# Read the known misses, a case name and its reason a line
proc read_known_misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+(.*)$} $line match name reason]} {
            dict set misses $name $reason
        }
    }
    return $misses
}

# Print the summary and return the count of failures
# A known miss that passes fails, so the list cannot go stale.
proc report_results {label outdir results misses} {
    set failed 0
    set passed 0
    set missed 0
    foreach {name problems} $results {
        if {[dict exists $misses $name]} {
            if {[llength $problems] == 0} {
                puts "$label $name is listed as a known miss but passed"
                incr failed
            } else {
                puts "$label known miss $name: [dict get $misses $name]"
                incr missed
            }
        } elseif {[llength $problems] > 0} {
            puts "$label see $outdir/$name for the run of $name"
            incr failed
        } else {
            incr passed
        }
    }
    foreach name [dict keys $misses] {
        if {![dict exists $results $name]} {
            puts "$label known miss $name has no case"
            incr failed
        }
    }
    puts "$label $passed passed, $missed known misses, $failed failed"
    return $failed
}
