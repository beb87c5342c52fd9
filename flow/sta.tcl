# flow/sta.tcl: sign-off timing of the routed meiba_seq (hand-written; run by flow/run_flow.sh with
# openroad). Reads the flow's final database and its extracted parasitics (OpenRCX, 6_final.spef),
# the kit's slow and fast Liberty of sg13g2_stdcell as two corners, and flow/meiba_seq.sdc; clocks
# propagated; 5% derate (early 0.95, late 1.05) on cell and net delays. Prints per corner and worst:
#   setup_slack_ns, hold_slack_ns   (max and min checks, recovery and removal among them)
#   sta_violations                  (max slew, capacitance and fanout, both corners)
#   antenna_violations              (check_antennas on the routed nets)
#   unconstrained_endpoints         (flop inputs and outputs with no max check; run_flow.sh fails on any)
#   clock_gates, gated_flops, free_flops
#                                   the kit's clock gates (sg13g2_lgcp_1) in the routed design, and the
#                                   flops clocked through one of them or straight from the CLK port
#                                   (through the tree's buffers); other_clock_flops, those clocked from
#                                   anything else (run_flow.sh fails on any)
#   gate_setup_slack_ns, gate_hold_slack_ns
#                                   the gates' own enable check (GATE against CLK's rise), worst over
#                                   both corners; their GATE pins are among the endpoints above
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

# ---- the clock gates: present after CTS and routing, each clocking flops, its enable check timed
set block [ord::get_db_block]
# the cell that drives the clock pin $iterm, through the tree's buffers and inverters: the port, a
# clock gate's instance name, or other:<cell>
proc clock_root { iterm } {
  set net [$iterm getNet]
  if { $net == "NULL" } { return "other:unconnected" }
  foreach bt [$net getBTerms] { if { [$bt getIoType] == "INPUT" } { return "port:[$bt getName]" } }
  foreach it [$net getITerms] {
    if { ![$it isOutputSignal] } { continue }
    set inst [$it getInst]
    set cell [[$inst getMaster] getName]
    if { $cell == "sg13g2_lgcp_1" } { return "gate:[$inst getName]" }
    if { [regexp {^sg13g2_(buf|inv)_[0-9]+$} $cell] } {
      return [clock_root [$inst findITerm A]]
    }
    return "other:$cell"
  }
  return "other:undriven"
}
set gates {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == "sg13g2_lgcp_1" } { lappend gates [$inst getName] }
}
set n_gated 0
set n_free 0
set n_other 0
foreach reg [all_registers -edge_triggered] {
  set inst [sta::sta_to_db_inst $reg]
  set root [clock_root [$inst findITerm CLK]]
  if { [string match gate:* $root] } {
    incr n_gated
  } elseif { $root == "port:CLK" } {
    incr n_free
  } else {
    puts "clocked from $root: [get_full_name $reg]"
    incr n_other
  }
}
set gate_setup 1e30
set gate_hold 1e30
# u_en_cg, the entry gate, takes the asynchronous EN pin (ENB) on its enable: its latch samples EN
# while CLK is low, so an EN change near CLK's rise gives or withholds one whole pulse, and every flop
# is in reset until EN has risen (the SDC holds EN's release short). Its enable has no clock to be
# timed against; it is reported, not timed. Every other gate's enable is timed.
set timed_gates {}
foreach g $gates {
  if { [string match *u_en_cg* $g] } {
    puts "clock gate $g: enable from the asynchronous EN pin, not timed (latch-based gate)"
  } else {
    lappend timed_gates $g
  }
}
if { [llength $timed_gates] == [llength $gates] } { error "sta.tcl: the entry clock gate u_en_cg is missing" }
foreach g $timed_gates {
  set pin [get_pins $g/GATE]
  report_checks -path_delay min_max -to $pin -format full_clock_expanded
  set ps [get_property $pin slack_max]
  set ph [get_property $pin slack_min]
  if { $ps == "INF" || $ph == "INF" } { error "sta.tcl: the enable of clock gate $g is not timed" }
  set gate_setup [expr {min($gate_setup, $ps)}]
  set gate_hold [expr {min($gate_hold, $ph)}]
}

# an endpoint (a flop's data or reset pin, a clock gate's enable, an output) with no max check is
# unconstrained
set unc 0
set gate_pins {}
foreach g $timed_gates { lappend gate_pins [get_pins $g/GATE] }
set endpoints [concat [get_pins -of_objects [all_registers] -filter "direction == input"] $gate_pins [all_outputs]]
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
puts "clock_gates = [llength $gates]"
puts "gated_flops = $n_gated"
puts "free_flops = $n_free"
puts "other_clock_flops = $n_other"
if { [llength $gates] > 0 } {
  puts [format "gate_setup_slack_ns = %.4f" $gate_setup]
  puts [format "gate_hold_slack_ns = %.4f" $gate_hold]
}
