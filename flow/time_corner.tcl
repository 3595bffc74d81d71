# Corner timing of the routed sequencer

set results $::env(RESULTS_DIR)
set corner $::env(CORNER)

# Load one corner
read_liberty $::env(CORNER_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Constrain as built
# The SDC's set_load is only timed once the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Derate 5%
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Check annotation and constraints
with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found (\d+) unannotated drivers} $annotation -> missing]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
  error "unparsed parasitic annotation report: $annotation"
}
if {$missing || $partial} {
  error "$missing drivers unannotated and $partial partially at the $corner corner"
}
# pd and refok have no input delay on purpose: the SDC bounds them with set_max_delay.
with_output_to_variable problems {
  check_setup -verbose -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints \
    -loops -generated_clocks
}
if {[string trim $problems] ne ""} {
  error "check_setup at the $corner corner:\n$problems"
}

# Report worst slack
foreach {side name} {max setup min hold} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {$slack > 1e6} {
    error "no $name path timed at the $corner corner"
  }
  puts [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
}
