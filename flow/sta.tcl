# flow/sta.tcl: sign-off timing of the routed meiba_seq (hand-written; run by flow/run_flow.sh with
# openroad). Reads the flow's final database and its extracted parasitics (OpenRCX, 6_final.spef),
# the kit's slow and fast Liberty of sg13g2_stdcell as two corners, and flow/meiba_seq.sdc; clocks
# propagated; 5% derate (early 0.95, late 1.05) on cell and net delays. Prints per corner and worst:
#   setup_slack_ns, hold_slack_ns   (max and min checks, recovery and removal among them)
#   sta_violations                  (max slew, capacitance and fanout, both corners)
#   antenna_violations              (check_antennas on the routed nets)
#   unconstrained_endpoints         (flop inputs and outputs with no max check; run_flow.sh fails on any)
# Environment: FLOW_RESULTS (the flow's results folder), STA_LIBS (the kit's sg13g2_stdcell lib folder),
# SDC (the constraints).
foreach v {FLOW_RESULTS STA_LIBS SDC} {
  if { ![info exists ::env($v)] } { error "sta.tcl: $v is not set" }
}
set res $::env(FLOW_RESULTS)
set libs [dict create \
  slow $::env(STA_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $::env(STA_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib]
foreach f [list $res/6_final.odb $res/6_final.spef $::env(SDC) {*}[dict values $libs]] {
  if { ![file readable $f] } { error "sta.tcl: missing $f" }
}

define_corners {*}[dict keys $libs]
dict for {corner lib} $libs { read_liberty -corner $corner $lib }
read_db $res/6_final.odb
# OpenRCX has one extraction corner for this kit: the same wiring at both corners
foreach corner [dict keys $libs] { read_spef -corner $corner $res/6_final.spef }
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}

set setup_all 1e30
set hold_all 1e30
foreach corner [dict keys $libs] {
  set s [sta::worst_slack -corner $corner -max]
  set h [sta::worst_slack -corner $corner -min]
  puts [format "setup_slack_ns_%s = %.4f" $corner $s]
  puts [format "hold_slack_ns_%s = %.4f" $corner $h]
  set setup_all [expr {min($setup_all, $s)}]
  set hold_all [expr {min($hold_all, $h)}]
}
if { $setup_all >= 1e29 || $hold_all >= 1e29 } { error "sta.tcl: no timed path" }

report_check_types -max_slew -max_capacitance -max_fanout -violators
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
               + [sta::max_fanout_violation_count]}]

set ant [check_antennas -verbose]

# an endpoint (a flop's data or reset pin, an output) with no max check is unconstrained
set unc 0
set endpoints [concat [get_pins -of_objects [all_registers] -filter "direction == input"] [all_outputs]]
foreach p $endpoints {
  if { [get_property $p slack_max] == "INF" } {
    puts "unconstrained: [get_full_name $p]"
    incr unc
  }
}
if { [llength $endpoints] == 0 } { error "sta.tcl: no endpoints" }

puts [format "setup_slack_ns = %.4f" $setup_all]
puts [format "hold_slack_ns = %.4f" $hold_all]
puts "sta_violations = $drv"
puts "antenna_violations = $ant"
puts "unconstrained_endpoints = $unc"
