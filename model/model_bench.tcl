# model_bench.tcl - the model bench of MEIBA: fits the real-number model (model/meiba.sv) to the
# extracted core at one corner and compares the two (hand-written; a command bench of signoff).
#
# Run by signoff once a corner (bench "model", cell meiba_core) from the project's root, with
# SIGNOFF_DIR, SIGNOFF_HEADER (the corner's model libraries, temperature and vdd) and
# SIGNOFF_NETLIST (the extracted meiba_core) set, and SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP. In
# SIGNOFF_DIR it writes and runs:
#   blocks_fast.sp, blocks_lp.sp   the core alone, BFAST and CFAST from sources through 1 kohm, IREF
#                                  5 uA with 10 pF, the loop broken at OUT as in benches/loopgain.sp
#                                  (a follower at DC and in transients): per mode the offset at
#                                  0.25 V; a slow sweep (DC, up and down) into 100 ohm for the static
#                                  error, Y and the current limits; the loop gain at two loads;
#                                  .noise; large steps, 0.15 <-> 0.35 V with 10 ns edges, for the slew
#   model_params.txt               the fitted parameters (the model's parameter file); and
#   model_params_quiet.txt         the same with no input noise, for the comparisons below
#   step_tran.sp, thd_tran.sp      the core as a follower (INN tied to OUT at the load), fast mode:
#                                  0.175 -> 0.325 V in 100 ns into 1 kohm parallel 300 pF, and 20 kHz
#                                  80 mV about 0.25 V into 100 ohm, IN through 50 ohm in both
#   model_step.dat, model_thd.dat  the model (model/meiba_model_tb.sv) with the same stimuli (the
#                                  model has no input current: the 50 ohm changes nothing there)
# and prints, as "name = number": settle_err_pct, settle_model_us, settle_tran_us (benches/settle.tcl,
# 1% of the 0.15 V step about the final value), thd_model_db, thd_tran_db, thd_err_db
# (benches/thd.tcl), and every fitted parameter (doc/model.md lists them).
# Exits 1, with one line "model_bench.tcl: error: ...", if a simulation or a measurement fails or
# finds nothing.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {msg} {
    puts stderr "model_bench.tcl: error: $msg"
    exit 1
}

foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set (run through signoff)" }
}
set dir     $::env(SIGNOFF_DIR)
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set corner  $::env(SIGNOFF_CORNER)
set vdd     $::env(SIGNOFF_VDD)
foreach f [list $header $netlist] {
    if {![file readable $f]} { fail "cannot read $f" }
}
if {![string is double -strict $vdd] || $vdd <= 0} { fail "SIGNOFF_VDD is not a voltage: $vdd" }
cd $dir

# ---- running tools -----------------------------------------------------------------------------

# Run ngspice on DECK (in SIGNOFF_DIR); return its log. Any error line voids the run.
proc ngspice {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} msg]} {
        fail "ngspice $deck failed ($msg); see [file join [pwd] $log]"
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|aborted|timestep too small|singular matrix|no convergence} $line]} {
            fail "ngspice $deck: \"[string trim $line]\"; see [file join [pwd] $log]"
        }
    }
    return $text
}

# The "blk NAME = VALUE" lines of a block deck's log, as a dict; each NAME in NAMES must be there,
# once, as a number.
proc block_figures {text names deck} {
    set figs {}
    foreach line [split $text \n] {
        if {[regexp {^blk (\w+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || $value != $value} {
                fail "$deck: $name is \"$value\""
            }
            if {[dict exists $figs $name]} { fail "$deck: $name printed twice" }
            dict set figs $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figs $name]} { fail "$deck: no $name (a measure found nothing)" }
    }
    return $figs
}

# Read columns COLS (0-based) of an ngspice wrdata file; rows of numbers only.
proc read_columns {path cols} {
    if {[catch {open $path} fh]} { fail "cannot open $path" }
    set rows {}
    foreach line [split [read $fh] \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] == 0} continue
        set row {}
        foreach c $cols {
            set x [lindex $f $c]
            if {![string is double -strict $x] || $x != $x} { fail "$path: bad line \"$line\"" }
            lappend row [expr {double($x)}]
        }
        lappend rows $row
    }
    close $fh
    if {[llength $rows] < 3} { fail "$path: [llength $rows] rows" }
    return $rows
}

# Run a figure-printing Tcl measurement (benches/*.tcl); return its figures as a dict.
proc measure {script args} {
    global root
    if {[catch {exec [info nameofexecutable] [file join $root benches $script] {*}$args} out]} {
        fail "benches/$script $args: [string trim $out]"
    }
    set figs {}
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "benches/$script: unparsed line \"$line\""
        }
        dict set figs $name $value
    }
    return $figs
}

# ---- complex numbers {re im} ---------------------------------------------------------------------
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc carg {a} { expr {atan2([lindex $a 1], [lindex $a 0])} }

# ---- the model's loop gain (model/meiba.sv, header): T(s) at one frequency -------------------------
#   T = gm1 (G - Yc) / ((s CL + 1/RL + Go)(Yc + G1 + s CY) + Yc (G1 + s CY) + G Yc)
#   Yc = s Cc / (1 + s Rc Cc), G = gm / (1 + s tx), G1 = gm1 / A1, gm1 = wu Cc
proc model_loop {f p fixed rl cl} {
    lassign $p wu tx rc cy go
    lassign $fixed cc gm a1
    set w [expr {2.0 * acos(-1.0) * $f}]
    set s [list 0.0 $w]
    set gm1 [expr {$wu * $cc}]
    set g1 [expr {$gm1 / $a1}]
    set yc [cdiv [list 0.0 [expr {$w * $cc}]] [list 1.0 [expr {$w * $rc * $cc}]]]
    set g [cdiv [list $gm 0.0] [list 1.0 [expr {$w * $tx}]]]
    set y1 [cadd [list $g1 0.0] [list 0.0 [expr {$w * $cy}]]]
    set load [list [expr {1.0 / $rl + $go}] [expr {$w * $cl}]]
    set den [cadd [cadd [cmul $load [cadd $yc $y1]] [cmul $yc $y1]] [cmul $g $yc]]
    return [cdiv [cmul [list $gm1 0.0] [csub $g $yc]] $den]
}

# Residuals ln|Tm/T| and arg(Tm/T) over the data sets {{f T rl cl} ...} at log-parameters LP.
proc residuals {lp fixed sets} {
    set p {}
    foreach x $lp { lappend p [expr {exp($x)}] }
    set r {}
    foreach pt $sets {
        lassign $pt f t rl cl
        set q [cdiv [model_loop $f $p $fixed $rl $cl] $t]
        lappend r [expr {log([cabs $q])}] [carg $q]
    }
    return $r
}

proc sumsq {r} {
    set s 0.0
    foreach x $r { set s [expr {$s + $x * $x}] }
    return $s
}

# Solve A x = b (A n x n as a list of rows) by Gaussian elimination with partial pivoting.
proc solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} { lset a $i [concat [lindex $a $i] [lindex $b $i]] }
    for {set c 0} {$c < $n} {incr c} {
        set piv $c
        for {set i [expr {$c + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $c]) > abs([lindex $a $piv $c])} { set piv $i }
        }
        if {[lindex $a $piv $c] == 0.0} { return {} }
        set tmp [lindex $a $c]
        lset a $c [lindex $a $piv]
        lset a $piv $tmp
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $c} continue
            set k [expr {[lindex $a $i $c] / [lindex $a $c $c]}]
            if {$k == 0.0} continue
            set row {}
            foreach x [lindex $a $i] y [lindex $a $c] { lappend row [expr {$x - $k * $y}] }
            lset a $i $row
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {[lindex $a $i $n] / [lindex $a $i $i]}] }
    return $x
}

# Levenberg-Marquardt on the log-parameters, each held at or above its floor in LFLOOR (a parameter
# that the data do not ask for runs down to its floor instead of towards zero); returns {lp cost}.
proc fit {lp lfloor fixed sets} {
    set n [llength $lp]
    set r [residuals $lp $fixed $sets]
    set c [sumsq $r]
    set lam 1e-2
    for {set it 0} {$it < 200} {incr it} {
        set jac {}
        for {set j 0} {$j < $n} {incr j} {
            set lq $lp
            lset lq $j [expr {[lindex $lp $j] + 1e-6}]
            set col {}
            foreach a [residuals $lq $fixed $sets] b $r { lappend col [expr {($a - $b) / 1e-6}] }
            lappend jac $col
        }
        set h {}
        set g {}
        for {set i 0} {$i < $n} {incr i} {
            set row {}
            for {set j 0} {$j < $n} {incr j} {
                set s 0.0
                foreach a [lindex $jac $i] b [lindex $jac $j] { set s [expr {$s + $a * $b}] }
                lappend row $s
            }
            lappend h $row
            set s 0.0
            foreach a [lindex $jac $i] b $r { set s [expr {$s + $a * $b}] }
            lappend g [expr {-$s}]
        }
        set tr 0.0
        for {set i 0} {$i < $n} {incr i} { set tr [expr {$tr + [lindex $h $i $i]}] }
        set better 0
        while {$lam < 1e10} {
            set hh $h
            for {set i 0} {$i < $n} {incr i} {
                lset hh $i $i [expr {[lindex $h $i $i] * (1.0 + $lam) + 1e-9 * $tr}]
            }
            set st [solve $hh $g]
            if {$st eq ""} { set lam [expr {$lam * 4}]; continue }
            set lq {}
            foreach x $lp d $st fl $lfloor {
                if {$d > 1.0} { set d 1.0 }
                if {$d < -1.0} { set d -1.0 }
                lappend lq [expr {max($x + $d, $fl)}]
            }
            set rq [residuals $lq $fixed $sets]
            set cq [sumsq $rq]
            if {$cq < $c} {
                set better 1
                break
            }
            set lam [expr {$lam * 4}]
        }
        if {!$better} break
        set gain [expr {$c - $cq}]
        set lp $lq
        set r $rq
        set c $cq
        set lam [expr {$lam / 3}]
        if {$gain < 1e-10 * $c} break
    }
    return [list $lp $c]
}

# Linear interpolation of column YC against column XC (rows sorted by XC, increasing) at X.
proc lininterp {rows xc yc x} {
    set n [llength $rows]
    for {set i 1} {$i < $n - 1} {incr i} {
        if {[lindex $rows $i $xc] >= $x} break
    }
    set x0 [lindex $rows [expr {$i - 1}] $xc]
    set x1 [lindex $rows $i $xc]
    set y0 [lindex $rows [expr {$i - 1}] $yc]
    set y1 [lindex $rows $i $yc]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# ---- 1. block simulations, per mode ----------------------------------------------------------------
# mode: bias/comp level, load A and B of the loop gain, sweep, noise frequency, slew timing, Cc
#   Cc is the design's (four 35.5 um cap_cmim units for Cc, and in low power four 38.5 um more for
#   Cc_LP, at the kit's 1.5 fF/um2: 7.56 and 16.46 pF, stage 4); only the
#   model's Miller current and zero depend on it, and the fit takes the rest.
set modes {
    fast {lvl 1 ra 1k ca 300p rla 1e3 cla 300e-12 rb 100 cb 1f rlb 100 clb 1e-15
          fine {0.12 0.38 1m} fac {100 100Meg} fnoise 100e3
          slew {2e-6 7e-6 12e-6 2e-9} rs 1k cc 7.5615e-12 iref 1e-3}
    lp   {lvl 0 ra 7k ca 300p rla 7e3 cla 300e-12 rb 1k cb 1f rlb 1e3 clb 1e-15
          fine {0.20 0.30 0.5m} fac {10 10Meg} fnoise 1e3
          slew {20e-6 120e-6 220e-6 20e-9} rs 7k cc 16.455e-12 iref 20e-6}
}

set blk_names {vos_v vin_op_v ugf_a_hz ph_a_deg ugf_b_hz en_vrthz fnoise_hz srr_vps srf_vps}
set vmax [format %.3f [expr {$vdd - 0.1}]]

proc block_deck {m cfg} {
    global header netlist corner vmax
    dict with cfg {}
    lassign $slew t1 t2 t3 tmax
    set t1e [expr {$t1 + 10e-9}]
    set t2e [expr {$t2 + 10e-9}]
    lassign $fine flo fhi fstep
    lassign $fac fa1 fa2
    set tian {
alter rl = %R%
alter cl = %C%
alter vin dc = 0.25
alter vin acmag = 0
alter vi acmag = 1
alter ii acmag = 0
ac dec 20 %F1% %F2%
let va1 = v(oa)
let vb1 = v(fb)
set p1 = $curplot
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 %F1% %F2%
let tv = -{$p1}.va1/{$p1}.vb1
let ti = -(1 + i(vi))/i(vi)
let t = (tv*ti - 1)/(tv + ti + 2)
let tre = real(t)
let tim = imag(t)
let tdb = db(t)
let tph = 180/PI*cph(t)
let ugf = -1
let ph = 0
meas ac ugf when tdb=0 cross=1
if ugf > 0
  meas ac ph find tph at=ugf
  echo "blk ugf_%X%_hz = $&ugf"
  echo "blk ph_%X%_deg = $&ph"
end
wrdata loop_%X%_%M%.dat tre tim
}
    set sweeps ""
    foreach {name from to step} [list coarse_up 0 $vmax 5m coarse_dn $vmax 0 -5m \
                                     fine_up $flo $fhi $fstep fine_dn $fhi $flo -$fstep] {
        append sweeps "dc vin $from $to $step
let iout = (v(fb) - 0.25)/100
let err = v(fb) - v(inp)
let y = v(x1.y)
let vinp = v(inp)
wrdata sweep_${name}_$m.dat iout err y vinp
"
    }
    set ta [string map [list %R% $ra %C% $ca %F1% $fa1 %F2% $fa2 %X% a %M% $m] $tian]
    set tb [string map [list %R% $rb %C% $cb %F1% $fa1 %F2% $fa2 %X% b %M% $m] $tian]
    return "* generated by model/model_bench.tcl: block simulations of the extracted meiba_core for the
* real-number model, mode $m, corner $corner. The loop is broken at OUT as in benches/loopgain.sp
* (vi and ii are zero at DC and in transients: the core is a follower there, INN on the load).
.include $header
.include $netlist
vdd vdd 0 {vdd}
iref 0 iref 5u
cref iref 0 10p
vbf bfs 0 {vdd*$lvl}
rbf bfs bf 1k
vcf cfs 0 {vdd*$lvl}
rcf cfs cf 1k
vin ins 0 dc 0.25 ac 0 pwl(0 0.15 $t1 0.15 $t1e 0.35 $t2 0.35 $t2e 0.15 $t3 0.15)
rin ins inp 50
* ENB and HOLD: bias on, output released, as once awake
x1 vdd 0 inp fb oa iref bf cf vdd 0 meiba_core
vi fb oa dc 0 ac 0
ii 0 oa dc 0 ac 0
rl fb vl 1Meg
vl vl 0 0.25
cl fb 0 30p
.control
set numdgt = 12
* offset: OUT - IN at 0.25 V, no load current
op
let vos = v(fb) - v(inp)
let vinop = v(inp)
echo \"blk vos_v = \$&vos\"
echo \"blk vin_op_v = \$&vinop\"
* static: a slow sweep (DC) into 100 ohm, the whole input range and finely about rest, each up
* and down (a point is taken where both directions agree)
option reltol=1e-6
alter rl = 100
alter cl = 1f
$sweeps
option reltol=1e-4
* loop gain (Tian) at load A ($ra, $ca) and load B ($rb, $cb)
$ta
$tb
* input noise density (default sparse solver: KLU breaks .noise)
alter rl = 1Meg
alter cl = 300p
alter vin dc = 0.25
noise v(fb) vin lin 1 $fnoise $fnoise
let en = inoise_spectrum
let fn = frequency
echo \"blk en_vrthz = \$&en\"
echo \"blk fnoise_hz = \$&fn\"
* large steps for the slew: 0.15 -> 0.35 -> 0.15 V, 10 ns edges, into 300 pF and $rs
alter rl = $rs
alter cl = 300p
tran 1n $t3 0 $tmax
let dv = deriv(v(fb))
let srr = -1
let srf = 1
meas tran srr max dv from=$t1 to=$t2
meas tran srf min dv from=$t2 to=$t3
let srf = -srf
echo \"blk srr_vps = \$&srr\"
echo \"blk srf_vps = \$&srf\"
wrdata slew_$m.dat v(fb)
.endc
.end
"
}

set bf [dict create]
foreach {m cfg} $modes {
    set deck blocks_$m.sp
    set fh [open $deck w]
    puts $fh [block_deck $m $cfg]
    close $fh
    set text [ngspice $deck]
    set figs [block_figures $text $blk_names $deck]
    if {abs([dict get $figs vin_op_v] - 0.25) > 1e-3} { fail "$deck: the operating point is not at IN = 0.25 V" }
    if {abs([dict get $figs fnoise_hz] - [dict get $cfg fnoise]) > 1e-3 * [dict get $cfg fnoise]} {
        fail "$deck: the noise plot is not at [dict get $cfg fnoise] Hz"
    }
    foreach f {srr_vps srf_vps ugf_a_hz ugf_b_hz en_vrthz} {
        if {[dict get $figs $f] <= 0} { fail "$deck: $f = [dict get $figs $f]" }
    }
    dict set bf $m $figs
}

# ---- 2. the fit, per mode --------------------------------------------------------------------------
set lim_err 10e-3      ;# a current limit: where the static error has grown by 10 mV
set params [dict create]
set report {}

foreach {m cfg} $modes {
    set figs [dict get $bf $m]
    set cc [dict get $cfg cc]
    # static characteristic: rows {i E Y}. Each sweep ran up and down; a point is taken where the
    # two directions agree (ngspice's DC continuation lands on another solution at the odd point,
    # seen in low-power mode) and where the input node holds the swept value (a DC point that
    # ngspice fails to solve is written with the source at its transient value: seen at slow in
    # low-power mode on stage 4's core, the same in both directions), the fine sweep within its
    # range and the coarse one outside it.
    lassign [dict get $cfg fine] flo fhi
    set rows {}
    set dropped 0
    foreach {sw inside} {coarse 0 fine 1} {
        set dn [dict create]
        foreach r [read_columns sweep_${sw}_dn_$m.dat {0 1 3 5 7}] {
            dict set dn [expr {round(1e5 * [lindex $r 0])}] [lrange $r 1 end]
        }
        foreach r [read_columns sweep_${sw}_up_$m.dat {0 1 3 5 7}] {
            set vin [lindex $r 0]
            if {(($vin >= $flo && $vin <= $fhi) ? 1 : 0) != $inside} continue
            set key [expr {round(1e5 * $vin)}]
            if {![dict exists $dn $key]} { fail "$m: $sw sweep: no downward point at IN = [format %.5f $vin] V" }
            lassign [lrange $r 1 end] i e y vp
            lassign [dict get $dn $key] i2 e2 y2 vp2
            if {abs($e - $e2) > 20e-6 + 0.01 * abs($e) || abs($y - $y2) > 1e-3
                || abs($vp - $vin) > 1e-6 || abs($vp2 - $vin) > 1e-6} {
                incr dropped
                continue
            }
            lappend rows [list $i $e $y]
        }
    }
    if {$dropped > 0.05 * [llength $rows]} {
        fail "$m: the sweeps up and down disagree at $dropped points of [expr {[llength $rows] + $dropped}]"
    }
    set rows [lsort -real -index 0 $rows]
    if {[lindex $rows 0 0] >= 0 || [lindex $rows end 0] <= 0} {
        fail "$m: the sweep does not cross zero load current"
    }
    set e0 [lininterp $rows 0 1 0.0]
    set y0 [lininterp $rows 0 2 0.0]
    # the rows within the current limits, and the limits, walking out from rest
    set n [llength $rows]
    for {set k0 0} {$k0 < $n && [lindex $rows $k0 0] < 0} {incr k0} {}
    set isrc ""
    for {set k $k0} {$k < $n} {incr k} {
        if {abs([lindex $rows $k 1] - $e0) > $lim_err} {
            set r0 [lindex $rows [expr {$k - 1}]]
            set r1 [lindex $rows $k]
            set a [expr {abs([lindex $r0 1] - $e0)}]
            set b [expr {abs([lindex $r1 1] - $e0)}]
            set isrc [expr {[lindex $r0 0] + ([lindex $r1 0] - [lindex $r0 0]) * ($lim_err - $a) / ($b - $a)}]
            set khi [expr {$k - 1}]
            break
        }
    }
    set isnk ""
    for {set k [expr {$k0 - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $rows $k 1] - $e0) > $lim_err} {
            set r0 [lindex $rows [expr {$k + 1}]]
            set r1 [lindex $rows $k]
            set a [expr {abs([lindex $r0 1] - $e0)}]
            set b [expr {abs([lindex $r1 1] - $e0)}]
            set isnk [expr {-([lindex $r0 0] + ([lindex $r1 0] - [lindex $r0 0]) * ($lim_err - $a) / ($b - $a))}]
            set klo [expr {$k + 1}]
            break
        }
    }
    if {$isrc eq ""} { fail "$m: the source limit (10 mV of static error) is not reached by IN = $vmax V" }
    if {$isnk eq ""} { fail "$m: the sink limit (10 mV of static error) is not reached by IN = 0 V" }
    # table rows {vy i e}: Y from rest, load current, input error; Y must fall as the current rises
    set tbl {}
    for {set k $klo} {$k <= $khi} {incr k} {
        lassign [lindex $rows $k] i e y
        lappend tbl [list [expr {$y - $y0}] $i [expr {-($e - $e0)}]]
    }
    for {set k 1} {$k < [llength $tbl]} {incr k} {
        if {!([lindex $tbl $k 0] < [lindex $tbl [expr {$k - 1}] 0])} {
            fail "$m: Y does not fall monotonically with the load current near\
                  [format %.3f [expr {1e3 * [lindex $tbl $k 1]}]] mA"
        }
    }
    # thin it to about 150 points: a point is kept once Y, current or error has moved 1/150 of
    # its range since the last one kept
    set rng {}
    foreach c {0 1 2} {
        set lo Inf
        set hi -Inf
        foreach r $tbl {
            set x [lindex $r $c]
            if {$x < $lo} { set lo $x }
            if {$x > $hi} { set hi $x }
        }
        lappend rng [expr {($hi - $lo) / 150.0}]
    }
    set thin [list [lindex $tbl 0]]
    foreach r [lrange $tbl 1 end-1] {
        set keep 0
        foreach c {0 1 2} {
            if {abs([lindex $r $c] - [lindex $thin end $c]) >= [lindex $rng $c]} { set keep 1 }
        }
        if {$keep} { lappend thin $r }
    }
    lappend thin [lindex $tbl end]
    set thin [lreverse $thin]       ;# Y increasing, as the model wants
    if {[llength $thin] > 250} { fail "$m: [llength $thin] table points, the model holds 256" }
    # at rest: stage transconductance and first-stage gain, over +-2% of the smaller limit
    set di [expr {0.02 * min($isrc, $isnk)}]
    set byi [lsort -real -index 1 $thin]
    set vy_p [lininterp $byi 1 0 $di]
    set vy_m [lininterp $byi 1 0 [expr {-$di}]]
    set e_p [lininterp $byi 1 2 $di]
    set e_m [lininterp $byi 1 2 [expr {-$di}]]
    set gm [expr {2.0 * $di / ($vy_m - $vy_p)}]
    set a1 [expr {($vy_m - $vy_p) / ($e_p - $e_m)}]
    if {!($gm > 0) || !($a1 > 0)} { fail "$m: no gain at rest (gm $gm S, A1 $a1)" }
    # static nonlinearity per direction at +-iref, or at 90 % of a current limit that lies below it
    # (a stage too weak for iref still gets its model: the limit is the figure that shows it)
    set iref [expr {min([dict get $cfg iref], 0.9 * $isrc, 0.9 * $isnk)}]
    set nl_src_e [expr {-[lininterp $byi 1 2 $iref]}]
    set nl_snk_e [expr {-[lininterp $byi 1 2 [expr {-$iref}]]}]
    set nl_src_y [lininterp $byi 1 0 $iref]
    set nl_snk_y [lininterp $byi 1 0 [expr {-$iref}]]

    # loop gain: the data of both loads from ugf_a/3000 to 7 ugf_a, every other point
    set ugfa [dict get $figs ugf_a_hz]
    set sets {}
    foreach x {a b} rl [list [dict get $cfg rla] [dict get $cfg rlb]] cl [list [dict get $cfg cla] [dict get $cfg clb]] {
        set k 0
        foreach r [read_columns loop_${x}_$m.dat {0 1 3}] {
            lassign $r f re im
            if {$f < $ugfa / 3000.0 || $f > 7.0 * $ugfa} continue
            if {[incr k] % 2} { lappend sets [list $f [list $re $im] $rl $cl] }
        }
    }
    if {[llength $sets] < 20} { fail "$m: [llength $sets] loop-gain points to fit" }
    set w0 [expr {2.0 * acos(-1.0) * $ugfa}]
    set start [list $w0 [expr {0.3 / $w0}] [expr {0.5 / ($w0 * $cc)}] [expr {0.05 * $cc}] [expr {0.01 * $gm}]]
    set lp0 {}
    foreach x $start { lappend lp0 [expr {log($x)}] }
    # floors: tx 0.1 ns, Rc 1 ohm, CY 10 fF (the extraction gives Y about 0.1 pF of wiring), Go 1 nS
    set lfloor [list -Inf [expr {log(1e-10)}] 0.0 [expr {log(1e-14)}] [expr {log(1e-9)}]]
    set lp0f {}
    foreach x $lp0 fl $lfloor { lappend lp0f [expr {max($x, $fl)}] }
    lassign [fit $lp0f $lfloor [list $cc $gm $a1] $sets] lp cost
    set p {}
    foreach x $lp { lappend p [expr {exp($x)}] }
    lassign $p wu tx rc cy go
    set npt [llength $sets]
    set r [residuals $lp [list $cc $gm $a1] $sets]
    set smag 0.0
    set sph 0.0
    foreach {a b} $r {
        set smag [expr {$smag + (8.685889638 * $a) ** 2}]
        set sph [expr {$sph + (57.29577951 * $b) ** 2}]
    }
    set fit_db [expr {sqrt($smag / $npt)}]
    set fit_deg [expr {sqrt($sph / $npt)}]
    # the table's currents are load currents into 100 ohm; the stage also feeds its own Go
    set kgo [expr {1.0 + 100.0 * $go}]

    dict set params $m [list \
        gbw_hz [expr {$wu / (2.0 * acos(-1.0))}] cc_f $cc rc_ohm $rc cy_f $cy tx_s $tx go_s $go kff 0.0 \
        sr_rise_vps [dict get $figs srr_vps] sr_fall_vps [dict get $figs srf_vps] \
        isrc_a [expr {$isrc * $kgo}] isnk_a [expr {$isnk * $kgo}] \
        vos_v [dict get $figs vos_v] en_vrthz [dict get $figs en_vrthz]]
    set tl {}
    foreach t $thin {
        lassign $t vy i e
        lappend tl [list $vy [expr {$i * $kgo}] $e]
    }
    dict set params $m tbl $tl
    set g [expr {$m eq "fast" ? "mhz" : "khz"}]
    set gs [expr {$m eq "fast" ? 1e-6 : 1e-3}]
    lappend report \
        gbw_${m}_$g [expr {$wu / (2.0 * acos(-1.0)) * $gs}] \
        ugf_${m}_$g [expr {$ugfa * $gs}] \
        pm_${m}_deg [expr {180.0 + [dict get $figs ph_a_deg]}] \
        tx_${m}_ns [expr {$tx * 1e9}] \
        rc_${m}_kohm [expr {$rc * 1e-3}] \
        cy_${m}_pf [expr {$cy * 1e12}] \
        go_${m}_us [expr {$go * 1e6}] \
        gm_out_${m}_ms [expr {$gm * $kgo * 1e3}] \
        a1_${m}_db [expr {20.0 * log10($a1)}] \
        fit_mag_${m}_db $fit_db \
        fit_ph_${m}_deg $fit_deg \
        slew_rise_${m}_vus [expr {[dict get $figs srr_vps] * 1e-6}] \
        slew_fall_${m}_vus [expr {[dict get $figs srf_vps] * 1e-6}] \
        source_limit_${m}_ma [expr {$isrc * 1e3}] \
        sink_limit_${m}_ma [expr {$isnk * 1e3}] \
        vos_${m}_uv [expr {[dict get $figs vos_v] * 1e6}] \
        en_${m}_nv [expr {[dict get $figs en_vrthz] * 1e9}] \
        nl_at_${m}_ma [expr {$iref * 1e3}] \
        nl_src_${m}_mv [expr {$nl_src_e * 1e3}] \
        nl_snk_${m}_mv [expr {$nl_snk_e * 1e3}] \
        y_src_${m}_mv [expr {$nl_src_y * 1e3}] \
        y_snk_${m}_mv [expr {$nl_snk_y * 1e3}] \
        tbl_${m}_points [llength $thin] \
        sweep_${m}_dropped $dropped
}

# ---- 3. the parameter file -------------------------------------------------------------------------
# QUIET: the input noise density is written as 0 (the comparisons: the transistors' transients have
# no noise either)
proc write_params {path {quiet 0}} {
    global params modes corner vdd dir
    set fh [open $path w]
    puts $fh "# generated by model/model_bench.tcl: parameters of meiba_model (model/meiba.sv) fitted to the"
    puts $fh "# extracted meiba_core at corner $corner ($::env(SIGNOFF_PROCESS) [format %g $vdd] V\
              $::env(SIGNOFF_TEMP) C), [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC."
    puts $fh "# Units: SI. Tables: vy_V (Y from rest) io_A (stage current) es_V (input error at DC)."
    puts $fh "corner $corner"
    puts $fh "run $dir"
    foreach {m cfg} $modes {
        foreach {k v} [dict get $params $m] {
            if {$k eq "tbl"} continue
            if {$quiet && $k eq "en_vrthz"} { set v 0.0 }
            puts $fh [format "%s_%s %.6e" $m $k $v]
        }
        foreach t [dict get $params $m tbl] {
            puts $fh [format "%s_tbl %.9e %.9e %.9e" $m {*}$t]
        }
    }
    close $fh
}

proc vvp_run {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args} out]} { fail "vvp $vvp: [string trim $out]" }
    if {[regexp -line {^(ERROR|FATAL|.*error).*$} $out line]} { fail "vvp $vvp: $line" }
}
proc compile_model {name rl cl} {
    global root
    set srcs [list [file join $root model meiba.sv] [file join $root model meiba_model_tb.sv]]
    if {[catch {exec iverilog -g2012 -o $name -P meiba_model_tb.RL=$rl -P meiba_model_tb.CL=$cl {*}$srcs} out]} {
        fail "iverilog: [string trim $out]"
    }
}

# The model runs of the fit and of the comparison take the parameters with the input noise set to 0
# (model_params_quiet.txt): the transistors' transients have none, and the seeded noise moves the
# model's THD by some 0.3 dB.
# kff: the drive that a large rising error adds (model/meiba.sv) is nil in small signal, so the loop
# gain cannot show it; it is fitted, by bisection over 0..2, so that the model's 1% settling of the
# rising large step of the block simulation (0.15 -> 0.35 V, 10 ns edge, 300 pF and the slew load)
# equals the transistors'. A longer settling for a larger kff is checked, not assumed.
set sfile [file join $dir model_params_search.txt]
foreach {m cfg} $modes {
    lassign [dict get $cfg slew] t1 t2
    set span [expr {$t2 - $t1}]
    set rise {}
    foreach r [read_columns slew_$m.dat {0 1}] {
        if {[lindex $r 0] < $t2} { lappend rise [format "%.12e %.12e" {*}$r] }
    }
    set fh [open slew_rise_$m.dat w]
    puts $fh [join $rise \n]
    close $fh
    set target [dict get [measure settle.tcl -t0 $t1 -step 0.2 -band 0.01 -final end slew_rise_$m.dat] settle_us]
    compile_model slew_$m.vvp [dict get $cfg rla] 300.0e-12
    set mode [expr {$m eq "fast" ? 1 : 0}]
    set t0m [expr {max(0.2e-6, 0.01 * $span)}]
    proc model_rise {k} [string map [list %M% $m %MODE% $mode %T0% $t0m %TS% [expr {$t0m + 2.0 * $span}] %SF% $sfile] {
        global params
        dict set params %M% kff $k
        write_params %SF% 1
        vvp_run slew_%M%.vvp +meiba_params=%SF% +mode=%MODE% +wave=step +v0=0.15 +v1=0.35 +t0=%T0% \
            +tr=10e-9 +tstop=%TS% +out=model_rise_%M%.dat +dump_from=0 +dump_dt=1e-9
        return [dict get [measure settle.tcl -t0 %T0% -step 0.2 -band 0.01 -final end model_rise_%M%.dat] settle_us]
    }]
    set lo 0.0
    set hi 2.0
    set s_lo [model_rise $lo]
    set s_hi [model_rise $hi]
    if {$s_lo >= $target} {
        set kbest $lo
        set sm $s_lo
    } elseif {$s_hi <= $target} {
        set kbest $hi
        set sm $s_hi
    } else {
        for {set it 0} {$it < [expr {$m eq "fast" ? 9 : 5}]} {incr it} {
            set mid [expr {0.5 * ($lo + $hi)}]
            set s_mid [model_rise $mid]
            if {$s_mid < $s_lo || $s_mid > $s_hi} {
                fail "$m: the model's rising settling is not monotone in kff ($lo, $mid, $hi:\
                      $s_lo, $s_mid, $s_hi us)"
            }
            if {$s_mid < $target} {
                set lo $mid
                set s_lo $s_mid
            } else {
                set hi $mid
                set s_hi $s_mid
            }
        }
        set kbest [expr {abs($s_lo - $target) < abs($s_hi - $target) ? $lo : $hi}]
        set sm [expr {$kbest == $lo ? $s_lo : $s_hi}]
    }
    dict set params $m kff $kbest
    lappend report kff_$m $kbest rise_settle_tran_${m}_us $target rise_settle_model_${m}_us $sm
    # the falling large step, printed for the record (nothing is fitted to it)
    set fall {}
    foreach r [read_columns slew_$m.dat {0 1}] {
        if {[lindex $r 0] >= $t2 - 0.01 * $span} { lappend fall [format "%.12e %.12e" {*}$r] }
    }
    set fh [open slew_fall_$m.dat w]
    puts $fh [join $fall \n]
    close $fh
    set ft [dict get [measure settle.tcl -t0 $t2 -step 0.2 -band 0.01 -final end slew_fall_$m.dat] settle_us]
    write_params $sfile 1
    vvp_run slew_$m.vvp +meiba_params=$sfile +mode=$mode +wave=step +v0=0.35 +v1=0.15 +t0=$t0m \
        +tr=10e-9 +tstop=[expr {$t0m + $span}] +out=model_fall_$m.dat +dump_from=0 +dump_dt=1e-9
    set fm [dict get [measure settle.tcl -t0 $t0m -step 0.2 -band 0.01 -final end model_fall_$m.dat] settle_us]
    lappend report fall_settle_tran_${m}_us $ft fall_settle_model_${m}_us $fm
}
set pfile [file join $dir model_params.txt]
write_params $pfile
set qfile [file join $dir model_params_quiet.txt]
write_params $qfile 1
file delete $sfile

# ---- 4. the transistors: step and tone, fast mode ----------------------------------------------------
set follower "
.include $header
.include $netlist
vdd vdd 0 {vdd}
iref 0 iref 5u
cref iref 0 10p
vbf bfs 0 {vdd}
rbf bfs bf 1k
vcf cfs 0 {vdd}
rcf cfs cf 1k
rin ins in 50
* ENB and HOLD: bias on, output released, as once awake
x1 vdd 0 in out out iref bf cf vdd 0 meiba_core
vl vl 0 0.25
"
set fh [open step_tran.sp w]
puts $fh "* generated by model/model_bench.tcl: the extracted core as a follower, fast mode, corner $corner:
* IN 0.175 -> 0.325 V in 100 ns at 1 us, through 50 ohm, into 1 kohm parallel 300 pF to 0.25 V.
$follower
vin ins 0 pwl(0 0.175 1u 0.175 1.1u 0.325)
rl out vl 1k
cl out 0 300p
.control
option reltol=1e-5
save v(out)
tran 1n 3u 0 1n
wrdata step_tran.dat v(out)
.endc
.end"
close $fh
set fh [open thd_tran.sp w]
puts $fh "* generated by model/model_bench.tcl: the extracted core as a follower, fast mode, corner $corner:
* 20 kHz, 80 mV about 0.25 V through 50 ohm into 100 ohm to 0.25 V, as benches/thd.sp (which takes
* the whole buffer); two periods settle, the next five are written uniformly for benches/thd.tcl.
$follower
vin ins 0 sin(0.25 0.08 20k 0 0 0)
rl out vl 100
.control
option reltol=1e-5
save v(out)
tran 100n 349.9u 100u 20n
linearize v(out)
set numdgt = 15
wrdata thd_tran.dat v(out)
.endc
.end"
close $fh
ngspice step_tran.sp
ngspice thd_tran.sp

# ---- 5. the model: the same step and tone ------------------------------------------------------------
compile_model model_step.vvp 1.0e3 300.0e-12
compile_model model_thd.vvp 100.0 0.0
vvp_run model_step.vvp +meiba_params=$qfile +mode=1 +wave=step +v0=0.175 +v1=0.325 +t0=1e-6 +tr=100e-9 \
    +tstop=3e-6 +out=model_step.dat +dump_from=0 +dump_dt=1e-9
vvp_run model_thd.vvp +meiba_params=$qfile +mode=1 +wave=sine +vdc=0.25 +amp=0.08 +f0=20e3 \
    +tstop=349.9e-6 +out=model_thd.dat +dump_from=100e-6 +dump_dt=100e-9

# ---- 6. the comparison -------------------------------------------------------------------------------
set st [measure settle.tcl -t0 1e-6 -step 0.15 -band 0.01 -final end step_tran.dat]
set sm [measure settle.tcl -t0 1e-6 -step 0.15 -band 0.01 -final end model_step.dat]
set tt [measure thd.tcl -f0 20000 thd_tran.dat]
set tm [measure thd.tcl -f0 20000 model_thd.dat]
set ts [dict get $st settle_us]
set tsm [dict get $sm settle_us]
if {$ts <= 0} { fail "the transistors' settling time is $ts us" }

puts "model: parameters written to $pfile"
puts [format "settle_err_pct = %.3f" [expr {abs($tsm - $ts) / $ts * 100.0}]]
puts [format "settle_model_us = %.4f" $tsm]
puts [format "settle_tran_us = %.4f" $ts]
puts [format "thd_model_db = %.3f" [dict get $tm thd_db]]
puts [format "thd_tran_db = %.3f" [dict get $tt thd_db]]
puts [format "thd_err_db = %.3f" [expr {abs([dict get $tm thd_db] - [dict get $tt thd_db])}]]
puts [format "h2_model_db = %.3f" [dict get $tm h2_db]]
puts [format "h2_tran_db = %.3f" [dict get $tt h2_db]]
puts [format "h3_model_db = %.3f" [dict get $tm h3_db]]
puts [format "h3_tran_db = %.3f" [dict get $tt h3_db]]
foreach {name value} $report {
    puts [format "%s = %.6g" $name $value]
}
exit 0
