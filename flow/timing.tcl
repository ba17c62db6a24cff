# ==============================================================================
# timing.tcl  Final timing of the routed dapra_ctrl at one corner
# ==============================================================================

# ---- design and the one corner -----------------------------------------------
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)

# ---- parasitics --------------------------------------------------------------
# The slow corner takes the maximum RC rules, the fast corner the minimum.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef  $::env(FLOW_SPEF)

# ---- constraints, with the 5 % derate ----------------------------------------
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ---- open nets ---------------------------------------------------------------
# A signal net with two or more terminals and no wire is open.
set open_nets 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $terminals >= 2 && [$net getWire] eq "NULL" } {
    puts "open net [$net getName]"
    incr open_nets
  }
}

# ---- reports -----------------------------------------------------------------
set constraints_clean [check_setup -verbose]
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "open_nets = $open_nets"
puts "constraint_problems = [expr {!$constraints_clean}]"
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
