# settle.tcl - settling time of a step in a sampled waveform.
#
# Usage: tclsh benches/settle.tcl -t0 SECONDS [-band FRACTION] [-step VOLTS]
#                                 [-final end|tail:SECONDS|VOLTS] [-hold FRACTION] FILE
#
#   -t0     the step's start (the input edge's start); the settling time counts from here
#   -final  the final value: "end" (default) the last sample; "tail:T" the time average of the
#           last T seconds of the record; a number, that value in volts
#   -step   the step that the band is a fraction of (volts); default |final - v(t0)|, the step
#           the waveform made
#   -band   the band's half-width as a fraction of the step; default 0.01 (1% settling)
#   -hold   the waveform must stay in the band for at least this fraction of the record after t0
#           (t_last - t0); default 0.1, so that a waveform still moving at the end of its record
#           is not taken as settled
#
# The settling time is the last instant after t0 at which the waveform is outside
# [final - band, final + band], whichever edge it crosses: the crossing is interpolated linearly
# between the last sample outside and the next one. Prints, one per line:
#   settle_us  = settling time from t0, in microseconds
#   final_v    = the final value
#   initial_v  = the value at t0 (linear interpolation)
#   band_mv    = the band's half-width in mV
#
# Input: lines of exactly two numbers, "time value", time strictly increasing (any spacing), as
# ngspice `wrdata` or model/meiba_model_tb.sv write them. Blank lines and lines starting with '#'
# or '*' are skipped; any other line is an error.
#
# Errors go to stderr as one line "settle.tcl: error: ..." with exit status 1, and no figure is
# printed: a missing or unreadable file, an unparsed line, t0 outside the record, a waveform that
# never leaves the band after t0 (no step seen), or one that is outside it at the end or within
# the hold time of the end (not settled).

proc fail {msg} {
    puts stderr "settle.tcl: error: $msg"
    exit 1
}

# is_number and read_wave
source [file join [file dirname [file normalize [info script]]] wave.tcl]

# Value at time t by linear interpolation (t within the record).
proc value_at {ts vs t} {
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $ts $i] >= $t} break
    }
    set ta [lindex $ts [expr {$i - 1}]]
    set tb [lindex $ts $i]
    set va [lindex $vs [expr {$i - 1}]]
    set vb [lindex $vs $i]
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Time average of the record from t_from to its end (trapezoids).
proc tail_mean {ts vs t_from} {
    set n [llength $ts]
    set area 0.0
    set tp $t_from
    set vp [value_at $ts $vs $t_from]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $ts $i]
        if {$t <= $t_from} continue
        set v [lindex $vs $i]
        set area [expr {$area + 0.5 * ($v + $vp) * ($t - $tp)}]
        set tp $t
        set vp $v
    }
    return [expr {$area / ([lindex $ts end] - $t_from)}]
}

proc main {argv} {
    set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -t0 - -band - -step - -final - -hold {
                incr i
                if {$i >= [llength $argv]} { fail "option $a needs a value" }
                set opt($a) [lindex $argv $i]
            }
            default {
                if {[string match -* $a] && ![is_number $a]} { fail "unknown option $a" }
                lappend files $a
            }
        }
    }
    if {![info exists opt(-t0)]} {
        fail "usage: tclsh benches/settle.tcl -t0 SECONDS \[-band FRACTION\] \[-step VOLTS\]\
              \[-final end|tail:SECONDS|VOLTS\] \[-hold FRACTION\] FILE"
    }
    foreach {o lo} {-t0 any -band pos -step pos -hold nonneg} {
        if {![info exists opt($o)]} continue
        set v $opt($o)
        if {![is_number $v]} { fail "$o must be a number, found \"$v\"" }
        if {($lo eq "pos" && $v <= 0) || ($lo eq "nonneg" && $v < 0)} {
            fail "$o must be [expr {$lo eq {pos} ? {positive} : {zero or more}}], found \"$v\""
        }
    }
    set t0 [expr {double($opt(-t0))}]
    set frac [expr {[info exists opt(-band)] ? double($opt(-band)) : 0.01}]
    set hold [expr {[info exists opt(-hold)] ? double($opt(-hold)) : 0.1}]
    if {$frac >= 1 || $hold >= 1} { fail "-band and -hold are fractions below 1" }
    set rule [expr {[info exists opt(-final)] ? $opt(-final) : "end"}]
    if {[llength $files] != 1} {
        fail "expected one waveform file, found [llength $files]"
    }
    set path [lindex $files 0]

    lassign [read_wave $path 3 1] ts vs
    set tfirst [lindex $ts 0]
    set tlast [lindex $ts end]
    if {$t0 < $tfirst || $t0 >= $tlast} {
        fail "$path: t0 = [format %.6g $t0] s is outside the record\
              ([format %.6g $tfirst] to [format %.6g $tlast] s)"
    }

    if {$rule eq "end"} {
        set final [lindex $vs end]
    } elseif {[regexp {^tail:(.+)$} $rule -> span]} {
        if {![is_number $span] || $span <= 0} { fail "-final tail:T needs a positive T, found \"$span\"" }
        if {$tlast - $span < $t0} { fail "-final tail:$span reaches before t0" }
        set final [tail_mean $ts $vs [expr {$tlast - $span}]]
    } elseif {[is_number $rule]} {
        set final [expr {double($rule)}]
    } else {
        fail "-final must be end, tail:SECONDS or a value in volts, found \"$rule\""
    }

    set initial [value_at $ts $vs $t0]
    if {[info exists opt(-step)]} {
        set step [expr {double($opt(-step))}]
    } else {
        set step [expr {abs($final - $initial)}]
        if {$step == 0} { fail "$path: the waveform ends where it was at t0: no step" }
    }
    set band [expr {$frac * $step}]

    # The last sample at or after t0 outside the band, on either edge.
    set n [llength $ts]
    set last -1
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $ts $i] < $t0} break
        if {abs([lindex $vs $i] - $final) > $band} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        fail "$path: the waveform never leaves the band ([format %.4g [expr {1e3 * $band}]] mV\
              about [format %.6g $final] V) after t0: no step seen"
    }
    if {$last == $n - 1} {
        fail "$path: outside the band at the end of the record: not settled"
    }
    # Interpolate the crossing of the edge on the side of the last sample outside.
    set ta [lindex $ts $last]
    set tb [lindex $ts [expr {$last + 1}]]
    set va [lindex $vs $last]
    set vb [lindex $vs [expr {$last + 1}]]
    set edge [expr {$va > $final ? $final + $band : $final - $band}]
    set tset [expr {$ta + ($tb - $ta) * ($edge - $va) / ($vb - $va)}]
    if {$tlast - $tset < $hold * ($tlast - $t0)} {
        fail "$path: leaves the band last at [format %.6g $tset] s, within\
              [format %.3g [expr {100 * $hold}]]% of the record's end: not settled"
    }

    puts [format "settle_us = %.6f" [expr {1e6 * ($tset - $t0)}]]
    puts [format "final_v = %.9f" $final]
    puts [format "initial_v = %.9f" $initial]
    puts [format "band_mv = %.6f" [expr {1e3 * $band}]]
    exit 0
}

if {[catch {main $argv} msg]} {
    fail "internal: $msg"
}
