# islet_ctrl routed figures at one corner

read_db $::env(ISLET_ODB)
read_liberty $::env(ISLET_LIB)
read_sdc $::env(ISLET_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ISLET_SPEF)

# Derate cells and nets by 5 %
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

# Count loaded drivers without parasitics
# The dummy loads that the tree builder adds have open outputs, so they are
# listed as unannotated and are left out.
with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
set unannotated 0
foreach line [split $annotation \n] {
  set pin [string trim $line]
  if {$pin eq "" || [string match "Found *" $pin]} {
    continue
  }
  if {[get_nets -quiet -of_objects [get_pins $pin]] ni {"" NULL}} {
    incr unannotated
  }
}
puts "unannotated drivers: $unannotated"

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# Report the Liberty limits
with_output_to_variable limits {
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}
if {[string trim $limits] eq ""} {
  puts "Liberty limits: no violators"
} else {
  puts $limits
}

check_antennas

# Count signal nets with pins but no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "unrouted nets: $unrouted"

report_design_area
