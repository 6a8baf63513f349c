# ----------------------------------------------------------------------------
# flow/sta.tcl: routed nosh_logic, one Liberty corner, slack and power
# ----------------------------------------------------------------------------
# NOSH_CORNER slow | fast | typ: one corner loaded at a time; spef from the flow's extraction.
set corner $::env(NOSH_CORNER)
set res $::env(NOSH_RESULTS)
set lib [dict get {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib
                   typ sg13g2_stdcell_typ_1p20V_25C.lib} $corner]
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/$lib
read_db $res/6_final.odb
read_spef $res/6_final.spef
set ::clock_tree_built 1
source $::env(NOSH_SDC)
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
# OpenSTA's internal unit is the second and the watt.
puts "nosh_sta corner = $corner"
puts "nosh_sta setup_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "nosh_sta hold_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
# Leakage at typ (the whole-IP sum at 25 C) and at slow (1.08 V, 125 C: the bound for hot storage, RV9).
if {$corner eq "typ" || $corner eq "slow"} {
  report_power
  # design_power: internal, switching, leakage, total, then the same for each group
  puts "nosh_sta leakage_w = [lindex [sta::design_power [sta::cmd_scene]] 2]"
}
