# Routed vqc_ctrl at one corner: openroad -exit -no_init flow/timing.tcl
# with VQC_ODB, VQC_SPEF, VQC_LIB and VQC_SDC in the environment.

foreach name {VQC_ODB VQC_SPEF VQC_LIB VQC_SDC} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    error "$name is unset or names no file"
  }
}

proc read_parasitics {} {
  sta::set_path_divider [lindex [exec grep -m1 DIVIDER $::env(VQC_SPEF)] 1]
  read_spef $::env(VQC_SPEF)
  sta::set_path_divider /
}

read_liberty $::env(VQC_LIB)
read_db $::env(VQC_ODB)
read_parasitics

set ::clock_tree_built 1
source $::env(VQC_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# The SDC's set_load reaches a net's reduced model only once the SPEF is read again.
read_parasitics
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== constraints =="
check_setup -verbose

puts "== setup =="
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4

puts "== hold =="
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_worst_slack -min -digits 4

puts "== cells =="
report_cell_usage
report_design_area
