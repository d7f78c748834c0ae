# ==============================================================================
# sta.tcl  routed orgbal_seq timed at one corner
# ==============================================================================

# One corner is loaded at a time, so a clock's latency never mixes corners.
# The committed SDC carries the derates and is read on its own.
foreach name {ORGBAL_CORNER ORGBAL_LIB ORGBAL_RESULTS ORGBAL_SDC} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "sta.tcl: $name is not set"
  }
}
set corner  $::env(ORGBAL_CORNER)
set results $::env(ORGBAL_RESULTS)

foreach path [list $::env(ORGBAL_LIB) $results/6_final.odb $results/6_final.spef $::env(ORGBAL_SDC)] {
  if { ![file isfile $path] } {
    error "sta.tcl: missing $path"
  }
}

# ------------------------------------------------------------------------------
# Design, constraints and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(ORGBAL_LIB)
read_db      $results/6_final.odb
read_sdc     $::env(ORGBAL_SDC)
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

puts "== corner $corner"

puts "== check_setup"
check_setup -verbose
puts "== end check_setup"

puts "== setup paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== hold paths"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

puts "== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== end"
