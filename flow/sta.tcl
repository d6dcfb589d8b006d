# The routed logic judged at one library corner alone (signoff help closing: with both corners in
# one session a divided clock's latency mixes them). Run by flow/run.sh as
#   openroad -exit -no_init flow/sta.tcl
# with STA_ODB, STA_SPEF (the flow's 6_final.odb and 6_final.spef), STA_LIBS (the corner's Liberty
# files), FLOW_SDC and FLOW_CORE_SDC (the constraints) and STA_OUT (the report) set. Prints
# "sta setup_ws = X", "sta hold_ws = Y" (ps, worst slack over every timed path) and the worst paths
# to STA_OUT.
foreach v {STA_ODB STA_SPEF STA_LIBS FLOW_SDC FLOW_CORE_SDC STA_OUT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { puts "sta: $v not set"; exit 1 }
}
foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_db $::env(STA_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set f [open $::env(STA_OUT) w]
puts $f "# flow/sta.tcl at one corner: $::env(STA_LIBS)"
close $f
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} >> $::env(STA_OUT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} >> $::env(STA_OUT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(STA_OUT)
puts "sta setup_ws = [format %.3f [worst_slack -max]]"
puts "sta hold_ws = [format %.3f [worst_slack -min]]"
