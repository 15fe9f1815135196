# ==========================================================================
# timing.tcl                     one corner of the routed sbq_cal
# ==========================================================================
# Reads the final database with one corner's Liberty alone, the project's
# SDC as on the built tree, and the routed parasitics, then prints the
# worst setup and hold slack with the SDC's 5% derate.

foreach name {SBQ_ODB SBQ_SPEF SBQ_LIB SBQ_SDC SBQ_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "timing: $name not set"
    exit 1
  }
}
foreach name {SBQ_ODB SBQ_SPEF SBQ_LIB SBQ_SDC} {
  if {![file readable $::env($name)]} {
    puts "timing: $::env($name) not readable"
    exit 1
  }
}

read_db      $::env(SBQ_ODB)
read_liberty $::env(SBQ_LIB)

set ::clock_tree_built 1
read_sdc $::env(SBQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SBQ_SPEF)

# ---- every endpoint constrained ----------------------------------------------

check_setup -verbose -unconstrained_endpoints

# ---- slack -------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [sta::worst_slack -min]]
