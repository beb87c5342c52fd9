# harness.tcl: what the measurements' tests share (hand-written), sourced by tests/test_thd.tcl and
# tests/test_settle.tcl: run a measurement script and read its "name = number" figures.

# run_script SCRIPT ARGS...: run SCRIPT with this tclsh; return {exit_code stdout stderr}.
proc run_script {script args} {
    set out [file tempfile outpath]
    set err [file tempfile errpath]
    close $out
    close $err
    set code 0
    if {[catch {exec [info nameofexecutable] $script {*}$args > $outpath 2> $errpath} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec 2]
        } else {
            set code "not run ($msg)"
        }
    }
    set fh [open $outpath]; set stdout [read $fh]; close $fh
    set fh [open $errpath]; set stderr [read $fh]; close $fh
    file delete $outpath $errpath
    return [list $code $stdout $stderr]
}

# parse_figures TEXT NAMES: parse "name = number" lines into a dict; an error for any other line, a
# name printed twice, or a name of NAMES missing.
proc parse_figures {text names} {
    set figs {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value] || $value != $value} {
            error "unparsed output line \"$line\""
        }
        if {[dict exists $figs $name]} { error "$name printed twice" }
        dict set figs $name $value
    }
    foreach name $names {
        if {![dict exists $figs $name]} { error "no $name in output" }
    }
    return $figs
}
