# thd.tcl - total harmonic distortion of a sampled waveform.
#
# Usage: tclsh benches/thd.tcl -f0 HZ [-harmonics K] FILE
#
# Measures the peak amplitude A_k of harmonics k = 1..K of the fundamental
# f0 (K defaults to 10) by a direct DFT at exactly k*f0 over the whole record,
# and prints, one per line:
#   thd_db  = 20*log10(sqrt(A_2^2 + ... + A_K^2) / A_1)
#   fund_mv = A_1 in mV
#   h2_db   = 20*log10(A_2 / A_1)
#   h3_db   = 20*log10(A_3 / A_1)
#
# Input: the output of ngspice `linearize` then `wrdata FILE v(out)`: lines of
# exactly two numbers, "time value", uniform in time.  Blank lines and lines
# starting with '#' or '*' are skipped; any other line is an error.
#
# Record span convention: the N samples t_0 .. t_(N-1) cover N*dt seconds,
# i.e. the record is [t_0, t_(N-1) + dt), and N*dt*f0 must be a whole number
# of periods.  The sample one period-multiple after t_0 is therefore NOT in
# the file (a window that included both end points would count the first
# point twice).
#
# The record mean is removed before the DFT: the DC term is excluded, and a
# period count a little off the integer then does not leak the output offset
# into the harmonic bins.
#
# Errors go to stderr as one line "thd.tcl: error: ..." with exit status 1,
# and no figure is printed.

proc fail {msg} {
    puts stderr "thd.tcl: error: $msg"
    exit 1
}

# is_number and read_wave
source [file join [file dirname [file normalize [info script]]] wave.tcl]

# Check uniform sampling and a whole number of periods; return {dt periods}.
proc check_record {path ts f0} {
    set n [llength $ts]
    set t0 [lindex $ts 0]
    set dt [expr {([lindex $ts end] - $t0) / ($n - 1)}]
    for {set i 1} {$i < $n} {incr i} {
        set step [expr {[lindex $ts $i] - [lindex $ts [expr {$i - 1}]]}]
        if {$step <= 0} {
            fail "$path: time does not increase at sample [expr {$i + 1}]"
        }
        if {abs($step - $dt) > 1e-6 * $dt} {
            fail "$path: not uniformly sampled: step [format %.6g $step] s\
                  before sample [expr {$i + 1}], mean step [format %.6g $dt] s"
        }
    }
    # N samples at dt cover N*dt = t_last - t_first + dt (see header).
    set periods [expr {$n * $dt * $f0}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 1e-3} {
        fail "$path: record is not a whole number of periods of f0:\
              [format %.6g $periods] periods"
    }
    return [list $dt $whole]
}

# Peak amplitudes A_1..A_K at k*f0: 2*|X_k|/N of the mean-removed record.
proc dft_amplitudes {vs dt f0 kmax} {
    set n [llength $vs]
    set sum 0.0
    foreach v $vs { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / $n}]
    set pi [expr {acos(-1.0)}]
    set amps {}
    for {set k 1} {$k <= $kmax} {incr k} {
        set w [expr {2.0 * $pi * $k * $f0 * $dt}]
        set re 0.0
        set im 0.0
        set i 0
        foreach v $vs {
            set x [expr {$v - $mean}]
            set re [expr {$re + $x * cos($w * $i)}]
            set im [expr {$im - $x * sin($w * $i)}]
            incr i
        }
        lappend amps [expr {2.0 * hypot($re, $im) / $n}]
    }
    return $amps
}

proc db {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

proc main {argv} {
    set f0 ""
    set kmax 10
    set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -f0 - -harmonics {
                incr i
                if {$i >= [llength $argv]} { fail "option $a needs a value" }
                set opt($a) [lindex $argv $i]
            }
            default {
                if {[string match -* $a]} { fail "unknown option $a" }
                lappend files $a
            }
        }
    }
    if {![info exists opt(-f0)]} {
        fail "usage: tclsh benches/thd.tcl -f0 HZ \[-harmonics K\] FILE"
    }
    set f0 $opt(-f0)
    if {![is_number $f0] || $f0 <= 0 || $f0 == Inf} {
        fail "-f0 must be a positive number of hertz, found \"$f0\""
    }
    set f0 [expr {double($f0)}]
    if {[info exists opt(-harmonics)]} {
        set kmax $opt(-harmonics)
        if {![string is integer -strict $kmax] || $kmax < 3} {
            fail "-harmonics must be an integer >= 3, found \"$kmax\""
        }
    }
    if {[llength $files] != 1} {
        fail "expected one waveform file, found [llength $files]"
    }
    set path [lindex $files 0]

    lassign [read_wave $path 16] ts vs
    lassign [check_record $path $ts $f0] dt periods
    set nyquist [expr {0.5 / $dt}]
    if {$kmax * $f0 >= $nyquist} {
        fail "$path: harmonic $kmax at [format %.6g [expr {$kmax * $f0}]] Hz\
              is at or above Nyquist, [format %.6g $nyquist] Hz"
    }

    set amps [dft_amplitudes $vs $dt $f0 $kmax]
    set a1 [lindex $amps 0]
    if {$a1 <= 0} { fail "$path: no fundamental at $f0 Hz" }
    set sq 0.0
    foreach a [lrange $amps 1 end] { set sq [expr {$sq + $a * $a}] }

    puts [format "thd_db = %.4f" [db [expr {sqrt($sq) / $a1}]]]
    puts [format "fund_mv = %.6f" [expr {1e3 * $a1}]]
    puts [format "h2_db = %.4f" [db [expr {[lindex $amps 1] / $a1}]]]
    puts [format "h3_db = %.4f" [db [expr {[lindex $amps 2] / $a1}]]]
    exit 0
}

if {[catch {main $argv} msg]} {
    fail "internal: $msg"
}
