#!/usr/bin/env tclsh
# Noise by device group

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise_parts_lib.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        give_up "$name is not set; run the bench through signoff"
    }
}
if {[auto_execok ngspice] eq ""} {
    give_up "ngspice is not installed"
}
set dir $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set temp $::env(SIGNOFF_TEMP)

# Give ngspice one thread and the kit's compiled device models
set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
set init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    append init "osdi $osdi/$model.osdi\n"
}
write_text [file join $dir .spiceinit] $init

# Check the rppd thermal noise
# An rppd load with no current must show 4kTR across it, R taken from its
# own AC impedance. A kit resistor model that made no thermal noise would
# drop the pair loads and the degeneration from every figure below.
set deck "islet rppd thermal noise check
.include $::env(SIGNOFF_HEADER)
Iin 0 a dc 0 ac 1
Xload a 0 0 rppd w=2u l=26u
.control
ac lin 1 10k 10k
let resistance = real(v(a))
let expected = sqrt(4*1.380649e-23*($temp + 273.15)*resistance)
echo \"resistance = \$&resistance\"
noise v(a) Iin lin 1 10k 10k
setplot noise1
let ratio = onoise_spectrum/ac1.expected
echo \"thermal_ratio = \$&ratio\"
.endc
.end
"
write_text [file join $dir rppd_check.sp] $deck
set log [run_deck rppd_check]
set resistance [read_figure $log resistance]
set ratio [read_figure $log thermal_ratio]
puts [format "noise_parts: an rppd of 2 um by 26 um (%.0f ohm) gives %.3f of 4kTR" $resistance $ratio]
if {abs($ratio - 1.0) > 0.05} {
    give_up "the rppd thermal noise is off by more than 5 %"
}

# Read the devices and the leaves they sit in
set devices [read_devices $::env(SIGNOFF_NETLIST)]
set leaves [read_leaves $root/spice/islet_analog.spice]

# Density at 10 kHz in normal operation
lassign [group_powers [parts_deck noise] follower] frequency input powers
write_spectra [file join $dir follower_parts.dat] $frequency $input $powers
set point [ten_khz_point $frequency]
set en_nv [expr {[lindex $input $point] * 1e9}]
set density [dict create]
dict for {group row} $powers {
    dict set density $group [expr {sqrt([lindex $row $point]) * 1e9}]
}

# Decision noise over the integration window
# The weight and the sum are those of the decision noise bench, five cycles
# (1.25 us) with sinc squared, trapezoids between the points of the sweep.
lassign [group_powers [parts_deck decision_noise] preset] frequency input powers
write_spectra [file join $dir preset_parts.dat] $frequency $input $powers
set weights [window_weights $frequency 1.25e-6]
set input_power {}
foreach value $input {
    lappend input_power [expr {$value ** 2}]
}
set decision_variance [weighted_sum $frequency $weights $input_power]
set decision_uv [expr {3 * sqrt($decision_variance) * 1e6}]
set decision [dict create]
set variance [dict create]
dict for {group row} $powers {
    set part [weighted_sum $frequency $weights $row]
    dict set variance $group $part
    dict set decision $group [expr {3 * sqrt($part) * 1e6}]
}

# Print the table and the figures
set table [parts_table $corner $density $decision $variance $en_nv $decision_uv]
write_text [file join $dir parts.txt] $table
puts -nonewline $table
puts -nonewline [figure_lines $density $decision $en_nv $decision_uv]
