read_liberty $::env(LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_PATH)
set_propagated_clock [all_clocks]

# The flow's own OpenRCX extraction has one nominal set of rules, so both corners read the same SPEF.
read_spef $::env(RESULTS_DIR)/6_final.spef

# unannotated drivers that have loads
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set bare 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net eq "" || $net eq "NULL"} {
    continue
  }
  set loads [llength [get_pins -quiet -of_objects $net -filter "direction==input"]]
  incr loads [llength [get_ports -quiet -of_objects $net -filter "direction==output"]]
  if {$loads > 0} {
    puts "unannotated $name"
    incr bare
  }
}
puts "result unannotated $bare"

with_output_to_variable unchecked { check_setup -verbose }
if {[string trim $unchecked] ne ""} {
  puts $unchecked
  error "check_setup is not clean"
}

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "result setup_slack_ns [sta::worst_slack -max]"
puts "result hold_slack_ns [sta::worst_slack -min]"
