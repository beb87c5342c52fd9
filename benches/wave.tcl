# wave.tcl: reading a waveform file of two columns, time and value, as ngspice's `wrdata` and the
# model's testbench write them (hand-written). Sourced by benches/thd.tcl and benches/settle.tcl;
# the sourcing script defines `fail MSG`, which prints its error and exits non-zero.
# Blank lines and lines starting with '#' or '*' are skipped; any other line must hold two numbers.

# A plain decimal number as ngspice writes it (no hex, no NaN, no Inf).
proc is_number {s} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $s
}

# read_wave PATH MIN ?INCREASING?: return {times values}; fail on a missing or unreadable file, an
# unparsed line, fewer than MIN samples, or (INCREASING 1) a time that does not increase.
proc read_wave {path min {increasing 0}} {
    if {[catch {open $path r} fh]} {
        fail "cannot open $path: $fh"
    }
    if {[catch {read $fh} data]} {
        close $fh
        fail "cannot read $path: $data"
    }
    close $fh
    set ts {}
    set vs {}
    set lineno 0
    foreach line [split $data \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path:$lineno: expected two numbers (time value), found \"$line\""
        }
        foreach f $fields {
            if {![is_number $f]} {
                fail "$path:$lineno: \"$f\" is not a number"
            }
            if {abs(double($f)) == Inf} {
                fail "$path:$lineno: \"$f\" is out of range"
            }
        }
        set t [expr {double([lindex $fields 0])}]
        if {$increasing && [llength $ts] > 0 && $t <= [lindex $ts end]} {
            fail "$path:$lineno: time [format %.9g $t] does not increase"
        }
        lappend ts $t
        lappend vs [expr {double([lindex $fields 1])}]
    }
    if {[llength $ts] < $min} {
        fail "$path: [llength $ts] samples, at least $min needed"
    }
    return [list $ts $vs]
}
