# test_settle.tcl - runs benches/settle.tcl on the committed waveforms in tests/cases/settle/
# (written by tests/cases/settle/make_cases.tcl) and checks its figures or its failure message.
#
# Usage, from the project root: tclsh tests/test_settle.tcl
# Prints "PASS name" or "FAIL name: why" per case, then "N passed, M failed"; exits 1 if any case
# failed. A case that fails stays in the table and is counted as a miss.
#
# Expected settling times (the step 0.15 V, band 1.5 mV unless the case says otherwise), in us:
#   exponential, tau 50 ns:             tau ln(100)                      = 0.2302585
#   exponential, tau 100 ns:            tau ln(100)                      = 0.4605170
#   under-damped, zeta 0.3, fn 5 MHz:   last exit of the error           = 0.4559653
#                                       (a 0.1 ps search on the formula in make_cases.tcl)
#   bump of 3 mV, 20 ns wide, at T:     T + 20 ns sqrt(ln(3 / 1.5))      = T + 0.0166511
#   settles to 0.3245 V (short.dat):    band about 0.3245:  50 ns ln(149.5 / 1.5) = 0.2300916
#                                       band about 0.325:   50 ns ln(149.5 / 1.0) = 0.2503648
#                                       step taken from the record (0.1495 V, band 1.495 mV):
#                                                           50 ns ln(100)         = 0.2302585
#   exponential with -band 0.02:        tau ln(50)                       = 0.1956012
# The tolerance, 0.5 ns, is far inside a factor of 2, a swapped edge (a bump on the other side) or
# a wrong sign (the other step direction); the two-bump cases differ by 0.3 us if one edge is missed.

set root   [file normalize [file join [file dirname [info script]] ..]]
set settle [file join $root benches settle.tcl]
set cases  [file join $root tests cases settle]

set tol 0.0005
set std {-t0 1e-6 -step 0.15}
# name, file, arguments, expectation: "ok" and {figure near value tol ...}, or "error" and a
# string-match pattern that the one error line must match
set table [list \
    exp_rise        exp_rise.dat        $std                      [list ok [list settle_us near 0.2302585 $tol final_v near 0.325 1e-6 initial_v near 0.175 1e-6 band_mv near 1.5 1e-6]] \
    exp_rise_tau100 exp_rise_100.dat    $std                      [list ok [list settle_us near 0.4605170 $tol]] \
    exp_fall        exp_fall.dat        $std                      [list ok [list settle_us near 0.2302585 $tol final_v near 0.175 1e-6]] \
    ud_rise         ud_rise.dat         $std                      [list ok [list settle_us near 0.4559653 $tol]] \
    ud_fall         ud_fall.dat         $std                      [list ok [list settle_us near 0.4559653 $tol]] \
    late_up         late_up.dat         $std                      [list ok [list settle_us near 1.0166511 $tol]] \
    two_up_dn_rise  two_up_dn_rise.dat  $std                      [list ok [list settle_us near 0.9166511 $tol]] \
    two_dn_up_rise  two_dn_up_rise.dat  $std                      [list ok [list settle_us near 0.9166511 $tol]] \
    two_up_dn_fall  two_up_dn_fall.dat  $std                      [list ok [list settle_us near 0.9166511 $tol]] \
    two_dn_up_fall  two_dn_up_fall.dat  $std                      [list ok [list settle_us near 0.9166511 $tol]] \
    short_end       short.dat           [concat $std -final end]  [list ok [list settle_us near 0.2300916 $tol final_v near 0.3245 1e-6]] \
    short_given     short.dat           [concat $std -final 0.325] [list ok [list settle_us near 0.2503648 $tol final_v near 0.325 1e-9]] \
    short_tail      short.dat           [concat $std -final tail:0.5e-6] [list ok [list settle_us near 0.2300916 $tol]] \
    short_own_step  short.dat           {-t0 1e-6}                [list ok [list settle_us near 0.2302585 $tol band_mv near 1.495 1e-5]] \
    band_2pct       exp_rise.dat        [concat $std -band 0.02]  [list ok [list settle_us near 0.1956012 $tol band_mv near 3.0 1e-6]] \
    slow            slow.dat            $std                      {error {*not settled*}} \
    flat            flat.dat            $std                      {error {*never leaves the band*no step seen*}} \
    flat_own_step   flat.dat            {-t0 1e-6}                {error {*no step*}} \
    t0_outside      exp_rise.dat        {-t0 5e-6 -step 0.15}     {error {*t0 = 5e-06 s is outside the record*}} \
    garbled         garbled.dat         $std                      {error {*garbled.dat:100:*}} \
    onecol          onecol.dat          $std                      {error {*onecol.dat:2: expected two numbers*}} \
    nan             nan.dat             $std                      {error {*nan.dat:50:*NaN*not a number*}} \
    backwards       backwards.dat       $std                      {error {*backwards.dat:200: time*does not increase*}} \
    empty           empty.dat           $std                      {error {*empty.dat: 0 samples*}} \
    missing         missing.dat         $std                      {error {*cannot open*missing.dat*}} \
    no_t0           exp_rise.dat        {-step 0.15}              {error {*usage:*}} \
    bad_final       exp_rise.dat        [concat $std -final last] {error {*-final must be*}} \
    bad_band        exp_rise.dat        [concat $std -band -1]    {error {*-band must be positive*}} \
]

source [file join $root tests harness.tcl]

# Return "" if the run meets the expectation, else the reason it does not.
proc judge {run expect} {
    lassign $run code stdout stderr
    lassign $expect kind spec
    if {$kind eq "ok"} {
        if {$code ne "0"} { return "exit $code: [string trim $stderr]" }
        if {$stderr ne ""} { return "stderr not empty: [string trim $stderr]" }
        if {[catch {parse_figures $stdout {settle_us final_v initial_v band_mv}} figs]} { return $figs }
        foreach {name op value tol} $spec {
            if {$op ne "near"} { return "bad check \"$op\" in the test table" }
            set got [dict get $figs $name]
            if {abs($got - $value) > $tol} {
                return "$name = $got, expected $value +/- $tol"
            }
        }
        return ""
    }
    if {$code ne "1"} { return "exit $code, expected 1" }
    if {$stdout ne ""} { return "printed on error: [string trim $stdout]" }
    set lines [split [string trimright $stderr \n] \n]
    if {[llength $lines] != 1 || ![string match "settle.tcl: error: *" $stderr]} {
        return "stderr is not one \"settle.tcl: error:\" line: [string trim $stderr]"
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

foreach {name file arglist expect} $table {
    set path [file join $cases $file]
    if {![file isfile $settle]} {
        report $name "$settle not found"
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
    report $name [judge [run_script $settle {*}$arglist $path] $expect]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
