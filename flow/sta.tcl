# ------------------------------------------------------------------------------
# sta.tcl  routed timing, area and power at one corner
# ------------------------------------------------------------------------------

set corner $::env(STA_CORNER)

read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

# The platform's rules hold one nominal corner, so wire R and C are scaled up
# with the slow library and down with the fast one.
extract_parasitics -ext_model_file $::env(STA_RULES)
adjust_rc -res_factor $::env(STA_RC_FACTOR) -cc_factor $::env(STA_RC_FACTOR) \
  -gndc_factor $::env(STA_RC_FACTOR)

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

# Report groups
group_path -name inputs  -from [all_inputs -no_clocks]
group_path -name outputs -to   [all_outputs]

# The worst path of every group is listed, and the figures reader checks its
# own pick against the worst slack.
puts "corner $corner"
puts "== setup"
report_worst_slack -max -digits 4
report_checks -path_delay max -format full_clock_expanded \
  -fields {slew cap} -digits 4
puts "== hold"
report_worst_slack -min -digits 4
report_checks -path_delay min -format full_clock_expanded \
  -fields {slew cap} -digits 4

# ------------------------------------------------------------------------------
# Area and power
# ------------------------------------------------------------------------------

puts "== area"
report_design_area
report_cell_usage

# Random code words toggle each bit on half the clocks. dem_en and rst_n stay
# high, so the tree and the LFSR switch on every clock.
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports {dem_en rst_n}] -activity 0 -duty 1
puts "== power"
report_power -digits 4
