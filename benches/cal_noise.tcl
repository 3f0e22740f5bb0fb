#!/usr/bin/env tclsh
# Decision noise for a cal run
#
# A transient has no device noise, so the offset of a cal run is its
# transient offset plus three sigma of the noise of one decision. The noise
# is taken by .noise with the amplifier in the preset state of a decision,
# in the cal run's own folder with the same corner, models and seed. It
# cannot run inside the cal deck: the co-simulated logic runs once only, and
# a second analysis there finds it detached.

proc fail {message} {
    puts stderr "cal_noise: $message"
    exit 1
}

proc read_file {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read a printed figure from a log
proc read_figure {text name path} {
    if {![regexp -line "^$name = (\\S+)\$" $text match value] || ![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "no figure $name in $path"
    }
    return $value
}

set root [pwd]
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set dir $env(SIGNOFF_DIR)

# Take the run's header, up to the leaf netlist
set header {}
set found 0
foreach line [split [read_file $dir/run.sp] \n] {
    lappend header $line
    if {[string trim $line] eq ".include cells.spice"} {
        set found 1
        break
    }
}
if {!$found} {
    fail "run.sp has no .include cells.spice line that ends its header"
}

# Append the decision noise deck without its title line
set body [lrange [split [read_file $root/benches/decision_noise.sp] \n] 1 end]
set deck [list "islet decision noise for the cal run" {*}$header {*}$body]
set deck [string map [list {$ROOT} $root] [join $deck \n]]
set handle [open $dir/noise.sp w]
puts $handle $deck
close $handle

# Run the noise deck
puts "cal_noise: running .noise in $dir"
if {[catch {exec sh -c "cd '$dir' && ngspice -b noise.sp > noise.log 2>&1"} message]} {
    fail "ngspice failed on noise.sp ($message); see $dir/noise.log"
}
set noise_log [read_file $dir/noise.log]
if {[regexp -line {^.*(Error|error:).*$} $noise_log line]} {
    fail "ngspice reported an error in $dir/noise.log: $line"
}
set decision [read_figure $noise_log decision_uv $dir/noise.log]

# Add the noise to the transient offset
set transient [read_figure [read_file $dir/run.log] transient_uv $dir/run.log]
puts "decision_uv = $decision"
puts "vos_uv = [expr {$transient + $decision}]"
