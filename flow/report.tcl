# LOAD
# One corner a session, as sign-off reads it. The SDC is read afresh with the tree built, because
# the flow's own copies keep neither the derates nor budgets measured at this corner alone.
read_liberty $::env(KAISTEP_LIB)
read_db $::env(KAISTEP_RESULTS)/6_final.odb
read_spef $::env(KAISTEP_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(KAISTEP_SDC)
set_propagated_clock [all_clocks]

# The SDC's set_load comes after the first SPEF, so the SPEF is read again.
read_spef $::env(KAISTEP_RESULTS)/6_final.spef

# TIMING
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# POWER
if {[info exists ::env(KAISTEP_VCD)]} {
  read_vcd -scope kaistep_activity_tb/dut $::env(KAISTEP_VCD)
  report_activity_annotation
  report_power -digits 4
}
