# flow/seq_spice.tcl: the routed meiba_seq for ngspice, from the CDL that flow/seq_cdl.tcl wrote
# (hand-written; run by flow/seq_spice.sh with tclsh).
#     tclsh flow/seq_spice.tcl CDL KIT_CDL KIT_SPICE KIT_LIB OUT_SPICE OUT_FLOPS
# Writes OUT_SPICE, `.subckt meiba_seq` with write_cdl's ports, each instance of a kit cell as it
# stands, names made safe for ngspice ('$', '[' and ']' become '_'; backslash escapes dropped), and an
# .include of the kit's sg13g2_stdcell.spice for the cells (none is copied). Writes OUT_FLOPS, one line
# a sequential instance: its register (the instance name that yosys gave the flop, its cell type
# suffix '$_DFF..._' taken off), its ngspice instance name, its cell and its storage node ('-' for the
# clock gate, whose latch is transparent while CLK is low).
# Fails on anything unexpected: a missing or empty file, a port list other than the one that
# spice/meiba_buf.spice wires, a cell not in the kit's SPICE or with other ports there than in its
# CDL, a sequential cell whose storage node is not known here, a flop whose name names no register,
# a name that ngspice can't take or two names that become one.
if { $argc != 6 } {
  puts stderr "usage: tclsh flow/seq_spice.tcl CDL KIT_CDL KIT_SPICE KIT_LIB OUT_SPICE OUT_FLOPS"
  exit 2
}
lassign $argv cdl kit_cdl kit_spice kit_lib out_spice out_flops

proc fail { msg } { puts stderr "seq_spice: $msg"; exit 1 }

# the ports that spice/meiba_buf.spice and spice/meiba_seq_models.spice give the sequencer, in this order
set want_ports {BFAST BIASOK CFAST CLK EN HOLD MODE READY RST_N VDD VSS}

# The storage node of each sequential cell of the kit that the flow may use, read in the kit's
# sg13g2_stdcell.spice. sg13g2_dfrbpq_1/_2: D enters inverted (Db), the master latch net6 is
# transparent while CLK is low, net4 = !net6; the slave net5 takes net4 while CLK is high and holds
# through net2 (its NAND with RESET_B) while CLK is low; Q = !net1 = !!net5, so net5 equals Q.
# sg13g2_lgcp_1: its latch (net1, int_GATE) is transparent while CLK is low and follows GATE: with CLK
# low at t = 0 it needs no initial condition.
set storage {
  sg13g2_dfrbpq_1 net5
  sg13g2_dfrbpq_2 net5
  sg13g2_lgcp_1   -
}

proc read_text { f } {
  if { ![file readable $f] } { fail "missing: $f" }
  set h [open $f r]
  set t [read $h]
  close $h
  if { [string trim $t] eq "" } { fail "empty: $f" }
  return $t
}

# lines with '+' continuations joined
proc joined_lines { text } {
  set out {}
  foreach l [split $text "\n"] {
    if { [string index $l 0] eq "+" && [llength $out] > 0 } {
      lset out end "[lindex $out end] [string range $l 1 end]"
    } else {
      lappend out $l
    }
  }
  return $out
}

# every .subckt's ports in a kit file
proc subckt_ports { text } {
  set d [dict create]
  foreach l [joined_lines $text] {
    set t [regexp -all -inline {\S+} $l]
    if { [llength $t] >= 2 && [string tolower [lindex $t 0]] eq ".subckt" } {
      set ports {}
      foreach p [lrange $t 2 end] { if { [string first = $p] < 0 } { lappend ports $p } }
      dict set d [lindex $t 1] $ports
    }
  }
  return $d
}

# a name from write_cdl made safe for ngspice; kept in a table so that no two become one
set safe_of [dict create]
set orig_of [dict create]
proc safe { kind name } {
  global safe_of orig_of
  if { [dict exists $safe_of $kind,$name] } { return [dict get $safe_of $kind,$name] }
  set plain [regsub -all {\\(.)} $name {\1}]
  set s [string map {$ _ [ _ ] _} $plain]
  if { ![regexp {^[A-Za-z0-9_]+$} $s] } { fail "$kind name '$name' has a character that ngspice can't take" }
  set key $kind,[string tolower $s]
  if { [dict exists $orig_of $key] } {
    fail "$kind names '[dict get $orig_of $key]' and '$name' both become '$s'"
  }
  dict set orig_of $key $name
  dict set safe_of $kind,$name $s
  return $s
}

set kit_cdl_ports [subckt_ports [read_text $kit_cdl]]
set kit_sp_ports [subckt_ports [read_text $kit_spice]]

# sequential cells of the kit: the cell groups of its Liberty with an ff, latch or statetable group
set seq_cells {}
set cur ""
foreach l [split [read_text $kit_lib] "\n"] {
  if { [regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $l -> c] } { set cur $c }
  if { $cur ne "" && [regexp {^\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(} $l] } {
    if { [lsearch -exact $seq_cells $cur] < 0 } { lappend seq_cells $cur }
  }
}
if { [llength $seq_cells] == 0 } { fail "no sequential cell found in $kit_lib" }

# ---- read the CDL
set ports {}
set insts {}
set in_sub 0
set ended 0
foreach l [joined_lines [read_text $cdl]] {
  set t [regexp -all -inline {\S+} $l]
  if { [llength $t] == 0 || [string index [lindex $t 0] 0] eq "*" } { continue }
  set key [string tolower [lindex $t 0]]
  if { $key eq ".subckt" } {
    if { $in_sub || $ended } { fail "more than one .SUBCKT in $cdl" }
    if { [lindex $t 1] ne "meiba_seq" } { fail ".SUBCKT [lindex $t 1] in $cdl, not meiba_seq" }
    set ports [lrange $t 2 end]
    set in_sub 1
  } elseif { $key eq ".ends" } {
    if { !$in_sub } { fail ".ENDS outside a .SUBCKT in $cdl" }
    set in_sub 0
    set ended 1
  } elseif { $in_sub && [string index $key 0] eq "x" } {
    foreach w $t { if { [string first = $w] >= 0 } { fail "instance with a parameter in $cdl: $l" } }
    lappend insts $t
  } else {
    fail "unexpected line in $cdl: $l"
  }
}
if { !$ended } { fail "no complete .SUBCKT meiba_seq in $cdl" }
if { $ports ne $want_ports } {
  fail "ports '$ports', not '$want_ports': spice/meiba_buf.spice and spice/meiba_seq_models.spice wire the latter"
}
if { [llength $insts] == 0 } { fail "the netlist has no instances" }
foreach p $ports { safe net $p }

# ---- check each instance's cell, write the netlist and the flop table
set body {}
set flops {}
set count [dict create]
foreach t $insts {
  set name [lindex $t 0]
  set cell [lindex $t end]
  set nets [lrange $t 1 end-1]
  if { ![dict exists $kit_sp_ports $cell] } { fail "cell $cell ($name) is not in $kit_spice" }
  if { ![dict exists $kit_cdl_ports $cell] } { fail "cell $cell ($name) is not in $kit_cdl" }
  if { [dict get $kit_sp_ports $cell] ne [dict get $kit_cdl_ports $cell] } {
    fail "cell $cell has ports '[dict get $kit_cdl_ports $cell]' in the kit's CDL, '[dict get $kit_sp_ports $cell]' in its SPICE"
  }
  if { [llength $nets] != [llength [dict get $kit_sp_ports $cell]] } {
    fail "instance $name: [llength $nets] nets for the [llength [dict get $kit_sp_ports $cell]] ports of $cell"
  }
  set sn [safe inst $name]
  set snets {}
  foreach n $nets { lappend snets [safe net $n] }
  lappend body "$sn $snets $cell"
  dict incr count $cell
  if { [lsearch -exact $seq_cells $cell] >= 0 } {
    if { ![dict exists $storage $cell] } { fail "sequential cell $cell ($name): its storage node is not known to this script" }
    set node [dict get $storage $cell]
    if { $node eq "-" } {
      lappend flops "- $sn $cell -"
    } else {
      # yosys names a flop after its register, with its cell type appended: cnt[3]$_DFFE_PN0P_
      set plain [regsub -all {\\(.)} [string range $name 1 end] {\1}]
      if { ![regexp {^(.+)\$_[A-Z0-9_]*DFF[A-Z0-9_]*_$} $plain -> reg] } {
        fail "flop $name ($cell): its name does not name a register (yosys' REG\$_DFF..._)"
      }
      lappend flops "$reg $sn $cell $node"
    }
  }
}
set nflops [llength [lsearch -all -inline -not -regexp $flops {^- }]]
if { $nflops == 0 } { fail "the netlist has no flops" }

set h [open $out_spice w]
puts $h "* meiba_seq, routed: GENERATED by flow/seq_spice.sh (flow/seq_cdl.tcl, flow/seq_spice.tcl) from the"
puts $h "* flow's build/flow/results/ihp-sg13g2/meiba_seq/base/6_final.odb (make flow); a build product, not"
puts $h "* committed. Instances of the kit's cells in write_cdl's port order; the cells are the kit's SPICE."
puts $h "* Names: '\$', '\[' and '\]' made '_'."
set summary {}
foreach c [lsort [dict keys $count]] { lappend summary "[dict get $count $c] $c" }
puts $h "* [llength $body] instances: [join $summary {, }]"
puts $h ".include $kit_spice"
puts $h ".subckt meiba_seq [join $ports { }]"
foreach b $body { puts $h $b }
puts $h ".ends meiba_seq"
close $h

set h [open $out_flops w]
puts $h "# register instance cell storage_node: the sequential instances of $out_spice (GENERATED by flow/seq_spice.sh)"
foreach f $flops { puts $h $f }
close $h
puts "seq_spice: [llength $body] instances, $nflops flops, [expr {[llength $flops] - $nflops}] clock gates -> $out_spice"
