# test_thd.tcl - runs benches/thd.tcl on the committed waveforms in
# tests/cases/thd/ (written by tests/cases/make_thd_cases.tcl) and checks
# its figures or its failure message.
#
# Usage, from the project root: tclsh tests/test_thd.tcl
# Prints "PASS name" or "FAIL name: why" per case, then "N passed, M failed";
# exits 1 if any case failed.

set root   [file normalize [file join [file dirname [info script]] ..]]
set thd    [file join $root benches thd.tcl]
set cases  [file join $root tests cases thd]

# Each case: name, file, extra arguments, expectation.
# An expectation is either "ok" followed by {figure op value ...} checks,
# op being "near value tol" or "below value", or "error" and a pattern
# (string match, case-sensitive) that the error message must contain.
set table {
    h3_m60      h3_m60.dat     {}  {ok {thd_db near -60 0.5 fund_mv near 80 0.5
                                        h3_db near -60 0.1 h2_db below -100}}
    h2_m50      h2_m50.dat     {}  {ok {thd_db near -50 0.5 fund_mv near 80 0.5
                                        h2_db near -50 0.1 h3_db below -100}}
    h2h3        h2h3.dat       {}  {ok {thd_db near -59.03 0.3 fund_mv near 80 0.5
                                        h2_db near -60 0.1 h3_db near -66 0.1}}
    amp40       amp40.dat      {}  {ok {fund_mv near 40 0.2 thd_db below -100}}
    h2h5        h2h5.dat       {}  {ok {thd_db near -54.54 0.3 fund_mv near 80 0.5
                                        h2_db near -60 0.1 h3_db below -100}}
    h2h5_k4     h2h5.dat       {-harmonics 4}
                                   {ok {thd_db near -60 0.3 h2_db near -60 0.1}}
    cut         cut.dat        {}  {error {*whole number of periods*1.5 periods*}}
    garbled     garbled.dat    {}  {error {*garbled.dat:100:*}}
    onecol      onecol.dat     {}  {error {*onecol.dat:2: expected two numbers*}}
    missing     missing.dat    {}  {error {*cannot open*missing.dat*}}
    nonuniform  nonuniform.dat {}  {error {*not uniformly sampled*sample 138*}}
    nan         nan.dat        {}  {error {*nan.dat:50:*NaN*not a number*}}
    empty       empty.dat      {}  {error {*empty.dat: 0 samples*}}
    nyquist     h3_m60.dat     {-harmonics 100}
                                   {error {*harmonic 100*Nyquist*}}
    no_f0       h3_m60.dat     {-f0}
                                   {error {*option -f0 needs a value*}}
}

source [file join $root tests harness.tcl]

# Return "" if the run meets the expectation, else the reason it does not.
proc judge {run expect} {
    lassign $run code stdout stderr
    lassign $expect kind spec
    if {$kind eq "ok"} {
        if {$code ne "0"} { return "exit $code: [string trim $stderr]" }
        if {$stderr ne ""} { return "stderr not empty: [string trim $stderr]" }
        if {[catch {parse_figures $stdout {thd_db fund_mv h2_db h3_db}} figs]} { return $figs }
        set rest $spec
        while {[llength $rest] > 0} {
            set name [lindex $rest 0]
            set op   [lindex $rest 1]
            set got  [dict get $figs $name]
            switch -- $op {
                near {
                    lassign [lrange $rest 2 3] value tol
                    set rest [lrange $rest 4 end]
                    if {abs($got - $value) > $tol} {
                        return "$name = $got, expected $value +/- $tol"
                    }
                }
                below {
                    set value [lindex $rest 2]
                    set rest [lrange $rest 3 end]
                    if {!($got < $value)} {
                        return "$name = $got, expected below $value"
                    }
                }
                default { return "bad check \"$op\" in the test table" }
            }
        }
        return ""
    }
    if {$code ne "1"} { return "exit $code, expected 1" }
    if {$stdout ne ""} { return "printed on error: [string trim $stdout]" }
    set lines [split [string trimright $stderr \n] \n]
    if {[llength $lines] != 1 || ![string match "thd.tcl: error: *" $stderr]} {
        return "stderr is not one \"thd.tcl: error:\" line: [string trim $stderr]"
    }
    if {![string match $spec $stderr]} {
        return "message \"[string trim $stderr]\" does not match \"$spec\""
    }
    return ""
}

set passed 0
set failed 0
proc report {name why} {
    global passed failed
    if {$why eq ""} {
        puts "PASS $name"
        incr passed
    } else {
        puts "FAIL $name: $why"
        incr failed
    }
}

foreach {name file extra expect} $table {
    set path [file join $cases $file]
    if {![file isfile $thd]} {
        report $name "$thd not found"
        continue
    }
    if {$name eq "missing"} {
        if {[file exists $path]} {
            report $name "$path exists but must not"
            continue
        }
    } elseif {![file isfile $path]} {
        report $name "case file $path not found"
        continue
    }
    if {$name eq "no_f0"} {
        set args [list $path {*}$extra]
    } else {
        set args [list -f0 20000 {*}$extra $path]
    }
    report $name [judge [run_script $thd {*}$args] $expect]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
