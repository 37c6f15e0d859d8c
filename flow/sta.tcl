# LOAD ONE CORNER
foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)

# CONSTRAIN
source $::env(STA_SDC)
# The pins' virtual clock has no network to propagate.
foreach clock [all_clocks] {
  if {![get_property $clock is_virtual]} { set_propagated_clock $clock }
}
# Set again after the SDC, so that the figures carry the 5% derate whatever
# the SDC holds.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# REPORT
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
foreach side {max min} {
  set slack [sta::worst_slack_cmd $side]
  puts "worst_slack_$side [sta::format_time $slack 4]"
}
