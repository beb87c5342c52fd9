# meiba_core: the MEIBA buffer core (leaves meiba_bias, meiba_in, meiba_aux, meiba_out, meiba_comp), drawn in
# Magic with the kit's device generators (libs.tech/magic/ihp-sg13g2-{fet,cap,res}.tcl) and plain paint.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/meiba_core.tcl
# writes build/layout/meiba_core.gds (layout.mk then adds EXTBlock over the rppd bodies).
#
# Plan (y up): three transistor rows under the capacitors.
#   R1  meiba_bias (NMOS with the shutdown's MEI1, MOFF, MVCN, and its PMOS in a small n-well island with MEI2,
#       MVBP) | R1r, under MONB and MSS: meiba_out's long, narrow MB2 (in the island), MB1, MPS, MPD
#   R2  meiba_in's NMOS mirror and cascodes | MYD at the middle corridor's foot | meiba_aux NMOS pair and tail |
#       MONA, MONB, MONB's drain switch MSS, MYO
#   R3  meiba_comp's switches, MT | input pair (own n-well, two rows ABBA / BAAB) | MA6, MA5, MOP;
#       R3c above the switches: meiba_comp's MK1/MK2 and MKI1/MKI2
#   R3r right of CBAT, above MONB and MSS: GB's switch block (MTN/MTP, MI1/MI2) with the hold switches (MGN/MGP,
#       MYZ, MGZ, MHI1/MHI2, and MXH beside CBAT's X plate); R3q above R3r's NMOS: the NOR latch on MSS's gate
#       (MQP1/MQP2, MRP1/MRP2, MQN1/MQN2, MRN1/MRN2)
#   above: Rc_LP (rppd) under Cc and Cc_LP (cap_cmim), Y on their top plates; CBAT beside MOP, Rc beside OUT.
# Wiring: each diffusion column and gate strap climbs on Metal4 (via2 + via3 on the column) to its net's Metal5
# track over the row; rows meet through Metal4 jumpers in three corridors (left: bias lines and rails, middle:
# D, Y, X, right: OUT) and at the rows' right end (R1, R1r, R2, R3r and R3q). Metal1 and Metal2 stay inside the
# devices; Metal3 carries the gate straps and via pads.
# Each device's W, L and fingers (total W, as in the schematic) sit on its placement line.
#
# Current (1.1 mA static through MOP, or MONB and MSS), by the kit's process specification
# (SG13G2_os_process_spec, 2.15, maximum current densities, 11 years at 105 C): Metal2..5 2 mA/um (0.6 mA for
# 0.2-0.3 um lines), Metal1 1 mA/um (0.36 mA under 0.36 um), 0.4 mA a via, 0.3 mA a contact. MOP's 4 drain
# columns carry 0.28 mA each: a column of 4 cuts at each via level (1.6 mA) and a 0.3 um riser (0.6 mA); OUT,
# VDD (R3), VSS (R2) and SM (MONB's drain, MSS's source, R2) are 2 um Metal5 tracks (4 mA), OUT's jumper 2 um
# of Metal4 with a via4 array, and the ports VDD, VSS and OUT sit on those tracks beside the output devices.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
drc off
snap internal
cellname create meiba_core
load meiba_core
units microns
box values 0 0 0 0

# ---------------------------------------------------------------- plain paint helpers (um)
proc R {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc H {layer y x1 x2 {w 0.3}} { R $layer $x1 [expr {$y-$w/2.}] $x2 [expr {$y+$w/2.}] }
proc V {layer x y1 y2 {w 0.2}} { R $layer [expr {$x-$w/2.}] $y1 [expr {$x+$w/2.}] $y2 }
# a via of level n (1: m1-m2 ... 4: m4-m5) on a 0.2 um square; pads only where asked
proc via {n x y {pad 0}} {
    if {$pad > 0} {
        R m$n [expr {$x-$pad/2.}] [expr {$y-$pad/2.}] [expr {$x+$pad/2.}] [expr {$y+$pad/2.}]
        R m[expr {$n+1}] [expr {$x-$pad/2.}] [expr {$y-$pad/2.}] [expr {$x+$pad/2.}] [expr {$y+$pad/2.}]
    }
    R via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# ---------------------------------------------------------------- devices
# mos NAME nmos|pmos W L NG XLEFT YCENTER ?generator options?: the kit's generator, no guard ring (taps are
# drawn as strips), via1 on every column, no via on the gate contacts (with them the generator's gate Metal2
# sits 0.15 um from the columns' Metal2: M2.b); returns the right edge.
set dev [dict create]
proc mos {name type W L ng xl yc args} {
    global dev
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name -spice w $W l $L nf $ng guard 0 doports 0 viagate 0 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set w [expr {$x2-$x1}]
    set h [expr {$y2-$y1}]
    move to [expr {$xl}] [expr {$yc-$h/2.}]
    select clear
    dict set dev $name [dict create cx [expr {$xl+$w/2.}] cy $yc wf [expr {double($W)/$ng}] l $L ng $ng \
        p [expr {$L+0.38}] xl $xl xr [expr {$xl+$w}] h $h]
    # every gate contact gets its outward Metal1 stub (a bare contact's Metal1 is under M1.d's 0.09 um2)
    for {set i 0} {$i < $ng} {incr i} {
        set g [gatx $name $i]
        foreach side {t b} s {1 -1} {
            set g0 [gaty $name $side]
            R m1 [expr {$g-0.15}] $g0 [expr {$g+0.15}] [expr {$g0+$s*0.65}]
        }
    }
    return [expr {$xl+$w}]
}
proc D {name key} { global dev; return [dict get $dev $name $key] }
# x of diffusion column k (0..ng) and of finger i's gate
proc colx {name k} { expr {[D $name cx] + ($k - [D $name ng]/2.)*[D $name p]} }
proc gatx {name i} { expr {[D $name cx] + ($i + 0.5 - [D $name ng]/2.)*[D $name p]} }
proc gaty {name side} { expr {[D $name cy] + ($side eq "t" ? 1 : -1)*([D $name wf]/2. + 0.22)} }

# ---------------------------------------------------------------- tracks (Metal5, one per net and row)
set trk [dict create]
set used [dict create]
proc track {row net y {w 0.3}} { global trk; dict set trk $row $net [list $y $w] }
proc ty {row net} { global trk; lindex [dict get $trk $row $net] 0 }
proc reach {row net x} {
    global used
    set k "$row,$net"
    if {[dict exists $used $k]} {
        lassign [dict get $used $k] a b
        dict set used $k [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else { dict set used $k [list $x $x] }
}
# riser: Metal4 (w wide) from (x, y) where a via3 (h tall) lands on Metal3, to the net's track in the row; on a
# wide track the via4 is a column of cuts across it (current)
proc rise {row net x y {w 0.2} {h 0.2}} {
    global trk
    lassign [dict get $trk $row $net] t tw
    R via3 [expr {$x-0.1}] [expr {$y-$h/2.}] [expr {$x+0.1}] [expr {$y+$h/2.}]
    set lo [expr {min($y-$h/2.+0.1,$t)-0.15}]
    set hi [expr {max($y+$h/2.-0.1,$t)+0.15}]
    if {$hi-$lo < 0.8} { set c [expr {($hi+$lo)/2.}]; set lo [expr {$c-0.4}]; set hi [expr {$c+0.4}] }
    V m4 $x $lo $hi $w
    set vh [expr {$tw > 0.5 ? $tw-0.2 : 0.2}]
    R via4 [expr {$x-0.1}] [expr {$t-$vh/2.}] [expr {$x+0.1}] [expr {$t+$vh/2.}]
    if {$tw > 0.5} { V m4 $x [expr {$t-$tw/2.}] [expr {$t+$tw/2.}] $w }
    reach $row $net $x
}
# column connection: via2 + via3 stacked on column k at the device's centre line (h tall: a column of cuts for
# the output devices' current), a Metal3 pad that points away from the gate strap (down, or up with padup 1),
# riser (w wide) to the net's track
proc col {name k row net {padup 0} {h 0.2} {w 0.2}} {
    set x [colx $name $k]
    set y [D $name cy]
    set hh [expr {max(0.375, $h/2.+0.05)}]
    if {[D $name wf] < 0.4 && [D $name l] < 0.5} {
        # narrow, short gate: the top gate strap's Metal2 pad comes within 0.2 um of a centred pad (M2.b)
        R m2 [expr {$x-0.1}] [expr {$y-0.6}] [expr {$x+0.1}] [expr {$y+0.15}]
    } else {
        R m2 [expr {$x-0.1}] [expr {$y-$hh}] [expr {$x+0.1}] [expr {$y+$hh}]
    }
    R via2 [expr {$x-0.1}] [expr {$y-$h/2.}] [expr {$x+0.1}] [expr {$y+$h/2.}]
    if {$h > 0.2} {
        R m3 [expr {$x-0.15}] [expr {$y-$h/2.-0.1}] [expr {$x+0.15}] [expr {$y+$h/2.+0.1}]
    } elseif {$padup} {
        R m3 [expr {$x-0.15}] [expr {$y-0.1}] [expr {$x+0.15}] [expr {$y+0.55}]
    } else {
        R m3 [expr {$x-0.15}] [expr {$y-0.55}] [expr {$x+0.15}] [expr {$y+0.1}]
    }
    rise $row $net $x $y $w $h
}
proc cols {name ks row net {padup 0} {h 0.2} {w 0.2}} { foreach k $ks { col $name $k $row $net $padup $h $w } }
# gate strap: from the gate contacts of fingers a Metal1 stub runs 0.65 um outward to via1 + via2, clear of the
# columns' Metal2; a Metal3 strap 0.45 um out joins them and runs to x (and x2); returns the strap's y
proc strap {name fingers side x {x2 {}}} {
    set g0 [gaty $name $side]
    set s [expr {$side eq "t" ? 1 : -1}]
    set y [expr {$g0 + $s*0.45}]
    set xs [list $x]
    if {$x2 ne {}} { lappend xs $x2 }
    foreach i $fingers {
        set g [gatx $name $i]
        R m1 [expr {$g-0.15}] $g0 [expr {$g+0.15}] [expr {$g0+$s*0.65}]
        via 1 $g $y
        R m2 [expr {$g-0.15}] [expr {$y-0.25}] [expr {$g+0.15}] [expr {$y+0.25}]
        via 2 $g $y
        lappend xs $g
    }
    H m3 $y [expr {[tcl::mathfunc::min {*}$xs]-0.25}] [expr {[tcl::mathfunc::max {*}$xs]+0.25}] 0.3
    return $y
}
proc gate {name fingers side row net x} { rise $row $net $x [strap $name $fingers $side $x] }
# a jumper between two rows' tracks of one net, in a corridor
proc jump {net x rows {w 0.3}} {
    global trk
    set ys {}
    foreach r $rows {
        lassign [dict get $trk $r $net] t tw
        lappend ys $t
        if {$w > 0.5} {
            R via4 [expr {$x-$w/2.+0.1}] [expr {$t-$tw/2.+0.1}] [expr {$x+$w/2.-0.1}] [expr {$t+$tw/2.-0.1}]
        } else { via 4 $x $t }
        reach $r $net $x
    }
    V m4 $x [expr {[tcl::mathfunc::min {*}$ys]-0.15}] [expr {[tcl::mathfunc::max {*}$ys]+0.15}] $w
}
# tap strips: substrate (p+) or n-well (n+) contacts in a horizontal strip with Metal1; returns nothing
proc tapstrip {kind x1 x2 y} {
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    R $d $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
    R $c [expr {$x1+0.1}] [expr {$y-0.08}] [expr {$x2-0.1}] [expr {$y+0.08}]
    R m1 [expr {$x1+0.05}] [expr {$y-0.2}] [expr {$x2-0.05}] [expr {$y+0.2}]
}
# tie a tap strip's Metal1 to a net's track: via1 .. via3 stacked, riser
proc tie {row net x y} {
    via 1 $x $y
    R m2 [expr {$x-0.1}] [expr {$y-0.375}] [expr {$x+0.1}] [expr {$y+0.375}]
    via 2 $x $y
    R m3 [expr {$x-0.1}] [expr {$y-0.375}] [expr {$x+0.1}] [expr {$y+0.375}]
    rise $row $net $x $y
}
# a dummy: one finger, both columns to the rail, its gate tied to column 0 by a Metal1 patch
proc dummy {name type W L xl yc row rail} {
    set xr [mos $name $type $W $L 1 $xl $yc]
    R m1 [expr {[colx $name 0]-0.08}] [expr {$yc+[D $name wf]/2.-0.3}] [expr {[gatx $name 0]+0.1}] [expr {[gaty $name t]+0.13}]
    cols $name {0 1} $row $rail
    return $xr
}
# a narrow device (0.15 or 0.3 um fingers; with a long gate, drawn with polycov 50): the generator's contact Metal1
# on its columns is under M1.d's 0.09 um2, widened outward on the outer columns, along the column on inner ones
# (with a Metal2 pad for M2.d, since no via stack lands there)
# (hy: the patches' half height; on a short gate 0.105, the column's own, so that the gate contacts' Metal1 keeps
# M1.b's 0.18 um)
proc widen {name {hy 0.13}} {
    set y [D $name cy]
    set n [D $name ng]
    R m1 [expr {[colx $name 0]-0.3}] [expr {$y-$hy}] [expr {[colx $name 0]+0.15}] [expr {$y+$hy}]
    R m1 [expr {[colx $name $n]-0.15}] [expr {$y-$hy}] [expr {[colx $name $n]+0.3}] [expr {$y+$hy}]
    for {set k 1} {$k < $n} {incr k} {
        R m1 [expr {[colx $name $k]-0.15}] [expr {$y-0.2}] [expr {[colx $name $k]+0.15}] [expr {$y+0.2}]
        R m2 [expr {[colx $name $k]-0.1}] [expr {$y-0.375}] [expr {[colx $name $k]+0.1}] [expr {$y+0.375}]
    }
}
proc evens {n} { set l {}; for {set k 0} {$k <= $n} {incr k 2} { lappend l $k }; return $l }
proc odds {n}  { set l {}; for {set k 1} {$k <= $n} {incr k 2} { lappend l $k }; return $l }

# ================================================================ R1: meiba_bias
# Tracks over the row (Metal5). Rails 1 um: the bias carries microamperes. BFM (meiba_out's slow copy of BFAST)
# runs above VDD, between the rows: from MB1/MB2 at the row's right end to MSB here and, down from MS3/MS4's
# bottom gate straps, to the mirror's section switches in R2. Row R1r: the row's right end (meiba_out's MB1, MB2,
# MPS, MPD) has tracks of its own in the slots of BFNb, SB and PBB, whose tracks end before it (checked below).
# The shutdown's ENB runs below VSS, from its port at the left corridor to MEI1, MEI2 and MVBP; ENBN above BFM,
# from MEI1/MEI2 and MOFF, MVCN to the rows' right end, where it climbs to MYO in R2.
set y1 9.0
foreach {net y w} {ENB 2.2 0.3  VSS 3.2 1.0  IREF 4.2 0.3  BFAST 4.9 0.3  BFNb 5.6 0.3  SB 6.3 0.3  PBB 7.0 0.3
                   VBP 7.7 0.3  VCN 8.4 0.3  VCP 9.1 0.3  VDD 10.4 1.0  BFM 11.6 0.3  ENBN 12.3 0.3} { track R1 $net $y $w }
foreach {net y w} {BFNo 5.6 0.3  GB 6.3 0.3  PDS 7.0 0.3} { track R1r $net $y $w }
set x 10.0
# IREF diode: MD0 always, MD1 (8 fingers) in parallel in fast mode through MS0 (bias ratio per mode)
set x [mos xbias_MD0 nmos 4 2 1 $x $y1];         cols xbias_MD0 0 R1 VSS; cols xbias_MD0 1 R1 IREF
gate xbias_MD0 0 t R1 IREF [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xbias_MD1 nmos 96 2 8 $x $y1 conn_gates 1]; cols xbias_MD1 [evens 8] R1 SB; cols xbias_MD1 [odds 8] R1 IREF
gate xbias_MD1 0 t R1 IREF [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xbias_MS0 nmos 4 0.13 1 $x $y1];      cols xbias_MS0 0 R1 VSS; cols xbias_MS0 1 R1 SB
gate xbias_MS0 0 t R1 BFNb [expr {$x+0.45}];     set x [expr {$x+1.2}]
# mirror legs for VBP (ML1, half of MD0) and VCP (ML2)
set x [mos xbias_ML1 nmos 2 2 1 $x $y1];         cols xbias_ML1 0 R1 VSS; cols xbias_ML1 1 R1 VBP
gate xbias_ML1 0 t R1 IREF [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xbias_ML2 nmos 2 2 1 $x $y1];         cols xbias_ML2 0 R1 VSS; cols xbias_ML2 1 R1 VCP
gate xbias_ML2 0 t R1 IREF [expr {$x+0.45}];     set x [expr {$x+1.2}]
# VCN diode 0.15/3.3 (minimum width): the generator's contact Metal1 on so narrow a device is under M1.d's
# 0.09 um2, widened outward; its gate contacts cover the middle half of the gate only (polycov 50), since
# across the whole gate their Metal1 came 0.11 um from the columns' (M1.b)
set x [mos xbias_MDN nmos 0.15 3.3 1 $x $y1 polycov 50]; cols xbias_MDN 0 R1 VSS; cols xbias_MDN 1 R1 VCN
widen xbias_MDN
gate xbias_MDN 0 t R1 VCN [expr {$x+0.45}];      set x [expr {$x+1.2}]
set x [mos xbias_MI1 nmos 0.5 4 1 $x $y1];       cols xbias_MI1 0 R1 VSS; cols xbias_MI1 1 R1 BFNb
gate xbias_MI1 0 t R1 BFAST [expr {$x+0.45}];    set x [expr {$x+1.2}]
# shutdown: MEI1 0.5/0.13 makes ENBN (with MEI2 in the island); on ENBN, MOFF 1/0.13 takes IREF's gate line and
# MVCN 1/0.13 the cascodes' VCN to VSS
set x [mos xbias_MEI1 nmos 0.5 0.13 1 $x $y1];   cols xbias_MEI1 0 R1 VSS; cols xbias_MEI1 1 R1 ENBN
gate xbias_MEI1 0 t R1 ENB [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xbias_MOFF nmos 1 0.13 1 $x $y1];     cols xbias_MOFF 0 R1 VSS; cols xbias_MOFF 1 R1 IREF
gate xbias_MOFF 0 t R1 ENBN [expr {$x+0.45}];    set x [expr {$x+1.2}]
set x [mos xbias_MVCN nmos 1 0.13 1 $x $y1];     cols xbias_MVCN 0 R1 VSS; cols xbias_MVCN 1 R1 VCN
gate xbias_MVCN 0 t R1 ENBN [expr {$x+0.45}];    set x [expr {$x+1.2}]
set r1n $x
tapstrip p 8.0 $r1n 1.5
# PMOS island (own n-well, tied to VDD)
set x [expr {$x+1.5}]
set w1 $x
set x [mos xbias_MI2 pmos 1 4 1 $x $y1];         cols xbias_MI2 0 R1 VDD; cols xbias_MI2 1 R1 BFNb
gate xbias_MI2 0 t R1 BFAST [expr {$x+0.45}];    set x [expr {$x+1.2}]
# MEI2 1/0.13 (ENBN), MVBP 1/0.13 (gate ENB: VBP to VDD in shutdown)
set x [mos xbias_MEI2 pmos 1 0.13 1 $x $y1];     cols xbias_MEI2 0 R1 VDD; cols xbias_MEI2 1 R1 ENBN
gate xbias_MEI2 0 t R1 ENB [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xbias_MVBP pmos 1 0.13 1 $x $y1];     cols xbias_MVBP 0 R1 VDD; cols xbias_MVBP 1 R1 VBP
gate xbias_MVBP 0 t R1 ENB [expr {$x+0.45}];     set x [expr {$x+1.2}]
# VBP diode: MPBA 2/1 (one finger of MT) always; MPBB 4/1 ng2 (two more such fingers) beside it, its source
# PBB joined to VDD by MSB in low power (BFM = 0, BFAST's slow copy): 1x in fast mode, 3x in low power
set x [mos xbias_MPBA pmos 2 1 1 $x $y1];        cols xbias_MPBA 0 R1 VDD; cols xbias_MPBA 1 R1 VBP
gate xbias_MPBA 0 t R1 VBP [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xbias_MPBB pmos 4 1 2 $x $y1 conn_gates 1]; cols xbias_MPBB {0 2} R1 PBB; cols xbias_MPBB 1 R1 VBP
gate xbias_MPBB 0 t R1 VBP [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xbias_MSB pmos 2 0.13 1 $x $y1];      cols xbias_MSB 0 R1 VDD; cols xbias_MSB 1 R1 PBB
gate xbias_MSB 0 t R1 BFM [expr {$x+0.45}];      set x [expr {$x+1.2}]
# VCN leg: MPN0..MPN3 (2/1 each, gates VBP) in series on one active strip of four gates (the generator's 8/1
# nf 4), VDD at column 0 and VCN at column 4; the inner columns are the stack's nodes PN0..PN2 and go nowhere
# else
set x [mos xbias_MPN pmos 8 1 4 $x $y1 conn_gates 1]; cols xbias_MPN 0 R1 VDD; cols xbias_MPN 4 R1 VCN
gate xbias_MPN 0 t R1 VBP [expr {$x+0.45}];      set x [expr {$x+1.2}]
set x [mos xbias_MPC pmos 1 0.5 1 $x $y1];       cols xbias_MPC 0 R1 VDD; cols xbias_MPC 1 R1 VCP
gate xbias_MPC 0 t R1 VCP [expr {$x+0.45}];      set x [expr {$x+1.2}]
# Row R1r, the row's right end, under MONB and MSS: meiba_out's long, narrow devices, for which the end of R2 has
# no room. MB2 (PMOS 0.15/8) in the bias row's n-well, then MB1 (0.15/4.5), MPS (0.3/0.13) and MPD (0.15/20,
# gate IREF) on a p-tap line of their own. BFM leaves on R1's track; GB and BFNo climb to R2's and R3r's tracks
# at the rows' right end (x xj). MPD is last: a change of its length (LPD) moves only the jumpers at xj.
set x [mos xout_MB2 pmos 0.15 8 1 $x $y1 polycov 50]; cols xout_MB2 0 R1 VDD; cols xout_MB2 1 R1 BFM
widen xout_MB2
gate xout_MB2 0 t R1r BFNo [expr {$x+0.45}];     set x [expr {$x+1.2}]
R nwell $w1 5.0 [expr {$x+0.5}] 13.6
tapstrip n [expr {$w1+0.5}] $x 12.9
tie R1 VDD [expr {$x-0.3}] 12.9
tie R1 VSS 9.2 1.5
set r1end $x
set x [expr {$x+1.5}]
set xr1r $x
set x [mos xout_MB1 nmos 0.15 4.5 1 $x $y1 polycov 50]; cols xout_MB1 0 R1 VSS; cols xout_MB1 1 R1 BFM
widen xout_MB1
gate xout_MB1 0 t R1r BFNo [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xout_MPS nmos 0.3 0.13 1 $x $y1];     cols xout_MPS 0 R1 VSS; cols xout_MPS 1 R1r PDS
widen xout_MPS 0.105
gate xout_MPS 0 t R1r BFNo [expr {$x+0.45}];     set x [expr {$x+1.2}]
set LPD 20
set x [mos xout_MPD nmos 0.15 $LPD 1 $x $y1 polycov 50]; cols xout_MPD 0 R1r PDS; cols xout_MPD 1 R1r GB
widen xout_MPD
gate xout_MPD 0 t R1 IREF [expr {$x+0.45}];      set x [expr {$x+1.2}]
tapstrip p [expr {$xr1r-0.9}] [expr {$x-0.6}] 1.5
tie R1 VSS [expr {$xr1r-0.6}] 1.5
set r1rend $x
foreach {n m} {BFNb BFNo SB GB PBB PDS} {
    if {[lindex [dict get $used "R1,$n"] 1] + 1.0 > [lindex [dict get $used "R1r,$m"] 0]} { error "R1's $n track runs into R1r's $m" }
}

# ================================================================ R2: meiba_in mirror | meiba_aux NMOS | MON
set y2 23.6
# D, Y and X (the nodes that set the phase margin) get 0.8 um gaps to their neighbours, the others 0.4 um.
foreach {net y w} {VSS 18.5 2.0  IREF 20.0 0.3  BFAST 20.7 0.3  VCN 21.4 0.3  K3 22.1 0.3  K4 22.8 0.3
                   S3 23.5 0.3  S4 24.2 0.3  D 25.3 0.3  Y 26.4 0.3  X 27.5 0.3  AS 28.2 0.3  GB 28.9 0.3
                   VDD 30.4 0.6  OUT 32.0 2.0} { track R2 $net $y $w }
# meiba_out's and the hold's nets in slots that the mirror's and aux's tracks leave free further right (checked
# below): SM (MONB's drain and MSS's source, 2 um for 1.1 mA) over MONB and MSS in the slots of VCN..S3, HOLD
# in S4's (from MYD on), YM in D's, SQ (MSS's gate, from the latch in R3q) in X's, ENBN in IREF's
foreach {net y w} {ENBN 20.0 0.3  SM 22.45 2.0  HOLD 24.2 0.3  YM 25.3 0.3  SQ 27.5 0.3} { track R2 $net $y $w }
set x 10.0
# Mirror section B (M3B, M4B: 26/2 ng4 each) as four 2-finger units A B B A (13/2 ng2 each, drain in the
# middle), dummies at both ends; one gate strap (D) over the four units.
set x [dummy xin_DB1 nmos 6.5 2 $x $y2 R2 VSS];  set x [expr {$x+0.5}]
set x [mos xin_M3Ba nmos 13 2 2 $x $y2];         cols xin_M3Ba {0 2} R2 S3; cols xin_M3Ba 1 R2 K3
set x [expr {$x+0.5}]
set x [mos xin_M4Ba nmos 13 2 2 $x $y2];         cols xin_M4Ba {0 2} R2 S4; cols xin_M4Ba 1 R2 K4
set x [expr {$x+0.5}]
set x [mos xin_M4Bb nmos 13 2 2 $x $y2];         cols xin_M4Bb {0 2} R2 S4; cols xin_M4Bb 1 R2 K4
set x [expr {$x+0.5}]
set x [mos xin_M3Bb nmos 13 2 2 $x $y2];         cols xin_M3Bb {0 2} R2 S3; cols xin_M3Bb 1 R2 K3
set gx [expr {$x+0.45}]
foreach u {xin_M3Ba xin_M4Ba xin_M4Bb} { strap $u {0 1} t [gatx $u 1] [gatx xin_M3Bb 0] }
gate xin_M3Bb {0 1} t R2 D $gx
set x [expr {$x+1.2}]
set x [dummy xin_DB2 nmos 6.5 2 $x $y2 R2 VSS];  set x [expr {$x+1.2}]
# Section switches under the B sections (40/0.13 ng4 each: a few mV in fast mode), on BFM (BFAST's slow copy):
# their gate straps at the bottom, down to R1's BFM track
set x [mos xin_MS3 nmos 40 0.13 4 $x $y2 conn_gates 1]; cols xin_MS3 [evens 4] R2 VSS; cols xin_MS3 [odds 4] R2 S3
gate xin_MS3 {0} b R1 BFM [expr {$x+0.45}];      set x [expr {$x+1.2}]
set x [mos xin_MS4 nmos 40 0.13 4 $x $y2 conn_gates 1]; cols xin_MS4 [evens 4] R2 VSS; cols xin_MS4 [odds 4] R2 S4
gate xin_MS4 {0} b R1 BFM [expr {$x+0.45}];      set x [expr {$x+1.2}]
# Mirror section A (M3A, M4A: 2/2 ng1, always on), side by side between dummies
set x [dummy xin_DA1 nmos 2 2 $x $y2 R2 VSS];    set x [expr {$x+0.5}]
set x [mos xin_M3A nmos 2 2 1 $x $y2];           cols xin_M3A 0 R2 VSS; cols xin_M3A 1 R2 K3
set x [expr {$x+0.5}]
set x [mos xin_M4A nmos 2 2 1 $x $y2];           cols xin_M4A 0 R2 VSS; cols xin_M4A 1 R2 K4
strap xin_M3A 0 t [gatx xin_M3A 0] [gatx xin_M4A 0]
gate xin_M4A 0 t R2 D [expr {$x+0.45}];          set x [expr {$x+1.2}]
set x [dummy xin_DA2 nmos 2 2 $x $y2 R2 VSS];    set x [expr {$x+1.2}]
# Cascodes MC3 (drain D), MC4 (drain Y): 20/0.5 ng2 each, as 1-finger units A B B A
set x [mos xin_MC3a nmos 10 0.5 1 $x $y2];       cols xin_MC3a 0 R2 K3; cols xin_MC3a 1 R2 D
set x [expr {$x+0.5}]
set x [mos xin_MC4a nmos 10 0.5 1 $x $y2];       cols xin_MC4a 0 R2 K4; cols xin_MC4a 1 R2 Y
set x [expr {$x+0.5}]
set x [mos xin_MC4b nmos 10 0.5 1 $x $y2];       cols xin_MC4b 0 R2 K4; cols xin_MC4b 1 R2 Y
set x [expr {$x+0.5}]
set x [mos xin_MC3b nmos 10 0.5 1 $x $y2];       cols xin_MC3b 0 R2 K3; cols xin_MC3b 1 R2 D
foreach u {xin_MC3a xin_MC4a xin_MC4b} { strap $u 0 t [gatx $u 0] [gatx xin_MC3b 0] }
gate xin_MC3b 0 t R2 VCN [expr {$x+0.45}];       set x [expr {$x+1.2}]
# middle corridor: D, Y, X jumpers to R3, 1.2 um apart
set xcm $x
# MYD 2/0.13 (gate HOLD: Y tied to D while the output is held) at the corridor's foot, below the jumpers' ends:
# its D column on the D jumper's x, its Y column between the D and Y jumpers, both rising to R2's tracks; its
# gate strap at the bottom, its riser left of it down to HOLD's track (S4's slot, which S4 leaves at MS4)
mos xin_MYD nmos 2 0.13 1 [expr {$xcm+0.15}] $y2
if {abs([colx xin_MYD 0]-($xcm+0.3)) > 0.001} { error "R2: MYD's D column is off the D jumper" }
cols xin_MYD 0 R2 D 1;                           cols xin_MYD 1 R2 Y 1
gate xin_MYD 0 b R2 HOLD [expr {$xcm-0.3}]
set x [expr {$x+4.0}]
# Auxiliary pair MA1 (gate D, drain X) 80/0.5 ng8 and MA2 (gate Y, drain VDD) 82/0.5 ng8: 2-finger units
# A B B A A B B A (MA1 20/0.5 ng2, MA2 20.5/0.5 ng2: its fingers 10.25 um against MA1's 10, so the units are
# strips of their own, 0.5 um apart), source AS on their outer columns, dummies at both ends. MA1's gate straps
# on top run to D's riser left of the dummies, MA2's at the bottom to Y's riser on the right.
set x [dummy xaux_DA1 nmos 10 0.5 $x $y2 R2 VSS]; set x [expr {$x+0.5}]
set xd [expr {[D xaux_DA1 xl]-0.45}]
set ma1 {}; set ma2 {}
foreach u {a b c d e f g h} ab {A B B A A B B A} {
    if {$ab eq "A"} {
        set x [mos xaux_MA1$u nmos 20 0.5 2 $x $y2];   cols xaux_MA1$u {0 2} R2 AS; cols xaux_MA1$u 1 R2 X
        lappend ma1 xaux_MA1$u
    } else {
        set x [mos xaux_MA2$u nmos 20.5 0.5 2 $x $y2]; cols xaux_MA2$u {0 2} R2 AS; cols xaux_MA2$u 1 R2 VDD
        lappend ma2 xaux_MA2$u
    }
    set x [expr {$x+0.5}]
}
set x [dummy xaux_DA2 nmos 10 0.5 $x $y2 R2 VSS]
set xy2 [expr {$x+0.45}]
foreach u $ma1 { set yd [strap $u {0 1} t $xd] }
rise R2 D $xd $yd
foreach u $ma2 { set yy [strap $u {0 1} b $xy2] }
rise R2 Y $xy2 $yy
set x [expr {$x+1.2}]
# aux tail MAT 20/2 ng2 on the IREF gate line (VBN)
set x [mos xaux_MAT nmos 20 2 2 $x $y2 conn_gates 1]; cols xaux_MAT {0 2} R2 VSS; cols xaux_MAT 1 R2 AS
gate xaux_MAT 0 t R2 IREF [expr {$x+0.45}];      set x [expr {$x+1.2}]
# Output NMOS beside OUT: MONA 5.6/0.5 ng1 (always on MON's gate line YM), then MONB 190/0.5 ng19 with its gate
# GB on its right, and its drain switch MSS beside it
set x [mos xout_MONA nmos 5.6 0.5 1 $x $y2];     cols xout_MONA 0 R2 VSS 0 1.6 0.3; cols xout_MONA 1 R2 OUT 0 1.6 0.3
gate xout_MONA 0 t R2 YM [expr {$x+0.45}];       set x [expr {$x+1.2}]
set x [mos xout_MONB nmos 190 0.5 19 $x $y2 conn_gates 1]; cols xout_MONB [evens 19] R2 VSS 0 1.6 0.3
cols xout_MONB [odds 19] R2 SM 0 1.6 0.3
gate xout_MONB 0 t R2 GB [expr {$x+0.45}];       set x [expr {$x+1.2}]
# MSS 240/0.13 ng24 (10 um fingers, as MONB's; gate SQ, from the latch in R3q): MONB's drain switch, between OUT
# and MONB's drain SM (above the drain a saturated MONB does not feel its 3 ohm; under the source it degenerated
# MONB's gm). The 1.1 mA sink is wired as MOP's current: MONB's 9 drain columns and MSS's 12 odd columns down to
# SM's 2 um track, MONB's 10 source columns down to VSS's (R2), MSS's 13 even columns up to OUT's (R2), each column
# a 1.6 um column of cuts with a 0.3 um riser (at most 0.12 mA a column).
set x [mos xout_MSS nmos 240 0.13 24 $x $y2 conn_gates 1]; cols xout_MSS [evens 24] R2 OUT 0 1.6 0.3
cols xout_MSS [odds 24] R2 SM 0 1.6 0.3
gate xout_MSS 0 t R2 SQ [expr {$x+0.45}];        set x [expr {$x+1.2}]
# MYO 1/0.13 (gate ENBN: Y on OUT in shutdown), last in the row, where Y's and OUT's tracks reach
set x [mos xout_MYO nmos 1 0.13 1 $x $y2];       cols xout_MYO 0 R2 Y 1; cols xout_MYO 1 R2 OUT 1
gate xout_MYO 0 b R2 ENBN [expr {$x+0.45}];      set x [expr {$x+1.2}]
set r2n $x
tapstrip p 8.0 $r2n 17.0
tie R2 VSS 9.2 17.0
set r2end $x

# ================================================================ R3: comp switches, MT | input pair | MA6, MA5, MOP
set y3a 39.5
set y3b 52.2
set y3 45.0
foreach {net y w} {VDD 34.5 2.0  TAIL 36.0 0.3  INP 36.7 0.3  INN 37.4 0.3  D 38.5 0.3  Y 39.6 0.3  X 40.7 0.3
                   N6 41.4 0.3  VBP 42.1 0.3  VCP 42.8 0.3  CFAST 43.5 0.3  CFN 44.2 0.3  CR 44.9 0.3
                   CR2 45.6 0.3  CL 46.3 0.3  VSS 47.3 1.0  OUT 49.0 2.0} { track R3 $net $y $w }
foreach {net y w} {TAIL 51.2 0.3  D 52.2 0.3  Y 53.2 0.3  INP 53.9 0.3  INN 54.6 0.3  VDD 55.8 1.0} { track R3b $net $y $w }
# compensation switches beside Rc_LP's CR end and under Cc: NMOS halves MTN2 20/0.13 ng2 (shorts Rc_LP in fast
# mode), MTN1 4/0.13 (adds Cc_LP in low power), MI1 0.5/0.13 (CFN inverter)
set x 6.5
set xn3 $x
set x [mos xcomp_MTN2 nmos 20 0.13 2 $x $y3 conn_gates 1]; cols xcomp_MTN2 {0 2} R3 CR2; cols xcomp_MTN2 1 R3 CR
gate xcomp_MTN2 0 t R3 CFAST [expr {$x+0.45}];   set x [expr {$x+1.2}]
set x [mos xcomp_MTN1 nmos 4 0.13 1 $x $y3];     cols xcomp_MTN1 0 R3 CR; cols xcomp_MTN1 1 R3 CL
gate xcomp_MTN1 0 t R3 CFN [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xcomp_MI1 nmos 0.5 0.13 1 $x $y3];    cols xcomp_MI1 0 R3 VSS; cols xcomp_MI1 1 R3 CFN
gate xcomp_MI1 0 t R3 CFAST [expr {$x+0.45}];    set x [expr {$x+1.2}]
tapstrip p [expr {$xn3-0.3}] $x 37.6
tie R3 VSS [expr {$x-0.3}] 37.6
set x [expr {$x+1.5}]
# PMOS halves MTP2 20/0.13 ng2, MTP1 4/0.13, MI2 1/0.13; the pair's tail MT
set w3 $x
set x [expr {$x+0.6}]
set x [mos xcomp_MTP2 pmos 20 0.13 2 $x $y3 conn_gates 1]; cols xcomp_MTP2 {0 2} R3 CR; cols xcomp_MTP2 1 R3 CR2
gate xcomp_MTP2 0 t R3 CFN [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xcomp_MTP1 pmos 4 0.13 1 $x $y3];     cols xcomp_MTP1 0 R3 CL; cols xcomp_MTP1 1 R3 CR
gate xcomp_MTP1 0 t R3 CFAST [expr {$x+0.45}];   set x [expr {$x+1.2}]
set x [mos xcomp_MI2 pmos 1 0.13 1 $x $y3];      cols xcomp_MI2 0 R3 VDD; cols xcomp_MI2 1 R3 CFN
gate xcomp_MI2 0 t R3 CFAST [expr {$x+0.45}];    set x [expr {$x+1.2}]
# MT 22/1 ng11 (VBP), 2 um fingers as MPBA's, one strip; its gate riser on its left, its last column short of
# the pair's left jumpers (checked below)
set x [expr {$x+0.3}]
set xmt $x
set x [mos xin_MT pmos 22 1 11 $x $y3 conn_gates 1]; cols xin_MT [evens 11] R3 VDD; cols xin_MT [odds 11] R3 TAIL
gate xin_MT 0 t R3 VBP [expr {$xmt-0.45}]
R nwell $w3 37.0 $x 53.0
tapstrip n [expr {$w3+0.5}] [expr {$x-0.5}] 37.6
tapstrip n [expr {$w3+0.5}] [expr {$x-0.5}] 52.4
tie R3 VDD [expr {$w3+0.8}] 37.6
# Row R3c, above the compensation switches, below Rc_LP's CR end: meiba_comp's MK1/MK2 (0.3/2 each, in series
# from CL to CR: one strip of two gates, the generator's 0.6/2 with 2 fingers, its middle column the node CT)
# and MKI1/MKI2 (BFC = not BFAST). Its tracks meet the left corridor (VSS, VDD, BFAST, CFAST and CL jumpers; CR
# on Cc's plate riser); its NMOS on a p-tap line of their own, MKI2 in MT's n-well grown upward.
set y3c 57.0
foreach {net y w} {VSS 53.9 0.6  BFAST 54.8 0.3  CFAST 55.5 0.3  CL 56.2 0.3  CR 56.9 0.3  BFC 57.6 0.3
                   VDD 58.5 0.6} { track R3c $net $y $w }
set x 7.0
set x [mos xcomp_MK nmos 0.6 2 2 $x $y3c polycov 50]; cols xcomp_MK 0 R3c CL; cols xcomp_MK 2 R3c CR
widen xcomp_MK
gate xcomp_MK 0 t R3c CFAST [expr {[D xcomp_MK xl]-0.45}]
gate xcomp_MK 1 t R3c BFC [expr {$x+0.45}];      set x [expr {$x+1.2}]
set x [mos xcomp_MKI1 nmos 0.5 0.13 1 $x $y3c];  cols xcomp_MKI1 0 R3c VSS; cols xcomp_MKI1 1 R3c BFC
gate xcomp_MKI1 0 t R3c BFAST [expr {$x+0.45}]
tapstrip p 6.7 [expr {$x-0.05}] 55.5
tie R3c VSS [D xcomp_MK cx] 55.5
set x [expr {$w3+0.6}]
set x [mos xcomp_MKI2 pmos 1 0.13 1 $x $y3c];    cols xcomp_MKI2 0 R3c VDD; cols xcomp_MKI2 1 R3c BFC
gate xcomp_MKI2 0 t R3c BFAST [expr {$x+0.45}]
R nwell $w3 52.9 [expr {$x+0.5}] [expr {$y3c+1.2}]
# Input pair M1 (gate INN, drain D) / M2 (gate INP, drain Y): 80/1.5 ng8 each, common centroid over two rows
# of one 80/1.5 ng8 array each (2-finger units sharing TAIL): row a A B B A, row b B A A B; dummies at both
# ends; own n-well, bulk VDD as in the schematic. Gate straps: INN on top, INP at the bottom.
# (widths: a 1-finger PMOS is L + 0.38 + 0.3 of diffusion + 0.62 of well; its right edge 2.4 um before the corridor)
set xp0 [expr {$xcm-2.4-(2*(1.5+1.3)+(8*1.88+0.92)+1.0)}]
if {[colx xin_MT 11]+0.15 > $xp0-3.7} { error "R3: MT's last column runs into the pair's left jumpers" }
set x [dummy xin_DPa1 pmos 10 1.5 $xp0 $y3a R3 VDD];  set x [expr {$x+0.5}]
set x [mos xin_M12a pmos 80 1.5 8 $x $y3a];      cols xin_M12a [evens 8] R3 TAIL
cols xin_M12a {1 7} R3 D;                        cols xin_M12a {3 5} R3 Y
set x [expr {$x+0.5}]
set x [dummy xin_DPa2 pmos 10 1.5 $x $y3a R3 VDD]
set xp1 $x
set x [dummy xin_DPb1 pmos 10 1.5 $xp0 $y3b R3b VDD]; set x [expr {$x+0.5}]
set x [mos xin_M12b pmos 80 1.5 8 $x $y3b];      cols xin_M12b [evens 8] R3b TAIL
cols xin_M12b {3 5} R3b D;                       cols xin_M12b {1 7} R3b Y
set x [expr {$x+0.5}]
set x [dummy xin_DPb2 pmos 10 1.5 $x $y3b R3b VDD]
# gate risers just outside the dummies: INN on the right, INP on the left
gate xin_M12a {0 1 6 7} t R3 INN [expr {$xp1+0.45}]
gate xin_M12a {2 3 4 5} b R3 INP [expr {$xp0-0.45}]
gate xin_M12b {2 3 4 5} t R3b INN [expr {$xp1+0.45}]
gate xin_M12b {0 1 6 7} b R3b INP [expr {$xp0-0.45}]
R nwell [expr {$xp0-1.2}] 32.4 [expr {$xp1+1.2}] 59.5
tapstrip n [expr {$xp0-0.8}] [expr {$xp1+0.8}] 32.9
tapstrip n [expr {$xp0-0.8}] [expr {$xp1+0.8}] 58.7
tie R3 VDD [colx xin_DPa1 0] 32.9
tie R3b VDD [colx xin_DPb1 0] 58.7
# rows a and b meet on the left (TAIL, INP, VDD) and on the right (INN); D and Y in the middle corridor
jump TAIL [expr {$xp0-1.3}] {R3 R3b}
jump INP  [expr {$xp0-2.0}] {R3 R3b}
jump VDD  [expr {$xp0-2.9}] {R3 R3b} 1.0
jump INN  [expr {$xp1+1.3}] {R3 R3b}
# middle corridor (D, Y to R2 and row b; X to R2)
jump D [expr {$xcm+0.3}] {R2 R3 R3b}
jump Y [expr {$xcm+1.5}] {R2 R3 R3b}
jump X [expr {$xcm+2.7}] {R2 R3}
set x [expr {$xcm+4.0}]
# adaptive load MA6 20.3/0.3 ng1 (triode, gate X) under cascode MA5 8/0.5 (VCP); MOP 104/0.3 ng8 (gate X) beside
# OUT. MA6 stays one 20.3 um finger, as drawn in the schematic: split in two, it moved the class-AB set-point
# (Iq 341 -> 302 uA at the fast corner) and cost 12 deg of phase margin.
set w4 $x
set x [expr {$x+0.6}]
set x [mos xaux_MA6 pmos 20.3 0.3 1 $x $y3];       cols xaux_MA6 0 R3 VDD; cols xaux_MA6 1 R3 N6
gate xaux_MA6 0 t R3 X [expr {$x+0.45}];         set x [expr {$x+1.2}]
set xt4 $x
set x [mos xaux_MA5 pmos 8 0.5 1 $x $y3];        cols xaux_MA5 0 R3 N6; cols xaux_MA5 1 R3 X
gate xaux_MA5 0 t R3 VCP [expr {$x+0.45}];       set x [expr {$x+1.2}]
set x [mos xout_MOP pmos 104 0.3 8 $x $y3 conn_gates 1]; cols xout_MOP [evens 8] R3 VDD 0 1.6 0.3
cols xout_MOP [odds 8] R3 OUT 0 1.6 0.3
gate xout_MOP 0 t R3 X [expr {$x+0.45}]
set x [expr {$x+0.9}]
R nwell $w4 34.0 $x 56.0
# well taps 0.33 um clear of MOP's gate stubs (its 13 um fingers reach 38.1 to 51.9)
tapstrip n [expr {$xt4-0.6}] [expr {$x-0.5}] 37.1
tapstrip n [expr {$xt4-0.6}] [expr {$x-0.5}] 52.9
tie R3 VDD [colx xout_MOP 0] 37.1
set r3end $x

# ================================================================ corridors, passives, ports
# left corridor: the bias lines and the rails between rows
jump VSS   0.8 {R1 R2 R3 R3c} 1.0
jump VDD   2.1 {R1 R2 R3 R3c} 1.0
jump IREF  3.0 {R1 R2}
jump BFAST 3.7 {R1 R2 R3c}
jump VCN   4.4 {R1 R2}
jump VBP   5.1 {R1 R3}
jump VCP   5.8 {R1 R3}
# CFAST and CL up to R3c, on the x of the VCN and VCP jumpers, above their ends
jump CFAST 4.4 {R3 R3c}
jump CL    5.8 {R3 R3c}
# right corridor: OUT between MONB (R2) and MOP (R3), 2 um of Metal4 for 1.1 mA
set xo $r3end
jump OUT [expr {$xo+1.2}] {R2 R3} 2.0
# INN, the sense input, leaves beside OUT (the level above joins it to the load at the pin)
reach R3 INN [expr {$xo+1.2}]

# Rc 1/5 (rppd, bar 0) upright in the right corridor, beside OUT: CR2 below, OUT above
proc res {name W L cx cy {rot 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $W l $L bar 0 guard 0 doports 0
    select cell $name
    if {$rot} { rotate 90 }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx-($x2-$x1)/2.}] [expr {$cy-($y2-$y1)/2.}]
    select clear
}
set xrc [expr {$xo+3.0}]
res xcomp_RC 1 5 $xrc 42.0
set pr [expr {5/2.+0.28}]
# (the two risers sit 0.25 um either side of the body's axis, so that they never meet whatever the tracks' order)
via 2 [expr {$xrc-0.25}] [expr {42.0-$pr}] 0.4;  rise R3 CR2 [expr {$xrc-0.25}] [expr {42.0-$pr}]
via 2 [expr {$xrc+0.25}] [expr {42.0+$pr}] 0.4;  rise R3 OUT [expr {$xrc+0.25}] [expr {42.0+$pr}]

# Cc (CR) four 35.5x35.5 units and Cc_LP (CL) four 38.5x38.5 units (the schematic's CC1-4, CCL1-4), above the rows,
# CBAT 17x17 (X) beside MOP: cap_cmim, top plate (PLUS) on Y in TopMetal1, bottom plates (Metal5) on CR, CL and X;
# no Y on any bottom plate.
# cap NAME W L M XLEFT YBOTTOM: M units of W x L (the schematic's repeated instances) in a square-ish array; their Metal5 bottom
# plates abut (one plate), TopMetal1 joins the top plates across the gaps. The kit's generator stops at 30 um unless
# wmax/lmax are given; the kit's deck allows 5625 um2 a device (MIM.g).
proc cap {name W L M xl yb} {
    set nx [expr {int(ceil(sqrt($M)))}]
    set px [expr {$W+1.2}]
    set py [expr {$L+1.2}]
    for {set i 0} {$i < $M} {incr i} {
        set ix [expr {$i % $nx}]
        set iy [expr {$i / $nx}]
        box values 0 0 0 0
        set inst [expr {$i ? "${name}_$i" : $name}]
        magic::gencell sg13g2::cap_cmim $inst w $W l $L wmax 80 lmax 80 doports 0
        select cell $inst
        move to [expr {$xl+$ix*$px}] [expr {$yb+$iy*$py}]
        select clear
        # TopMetal1 fills the whole gap to the left and lower neighbours (a partial bridge leaves a 1.6 um
        # notch, under TM1.b's 1.64 um)
        if {$ix > 0} { R m6 [expr {$xl+$ix*$px-1.0}] [expr {$yb+$iy*$py+0.8}] [expr {$xl+$ix*$px+1.0}] [expr {$yb+$iy*$py+$L+0.4}] }
        if {$iy > 0} { R m6 [expr {$xl+$ix*$px+0.8}] [expr {$yb+$iy*$py-1.0}] [expr {$xl+$ix*$px+$W+0.4}] [expr {$yb+$iy*$py+1.0}] }
        if {$ix > 0 && $iy > 0} { R m6 [expr {$xl+$ix*$px-1.0}] [expr {$yb+$iy*$py-1.0}] [expr {$xl+$ix*$px+1.0}] [expr {$yb+$iy*$py+1.0}] }
    }
}
set ycap 65.0
set wcc 35.5
set wcl 38.5
set wcb 17
cap xcomp_CC  $wcc $wcc 4 1.0 $ycap
# Cc_LP 2 um right of Cc (their plates CR and CL apart)
set xccr [expr {1.0+2*$wcc+1.2}]
set xccl [expr {$xccr+2.0}]
cap xcomp_CCL $wcl $wcl 4 $xccl $ycap
set xcb [expr {$xo+7.0}]
cap xcomp_CBAT $wcb $wcb 1 $xcb 34.2
# X reaches CBAT's bottom plate on its own track
reach R3 X [expr {$xcb+1.0}]

# Rc_LP 1/80 (rppd, bar 0) lying above R3: CR end on the left (to Cc's plate), CR2 end over the right corridor
set xr2 [expr {$xo+5.8}]
set prl [expr {80/2.+0.28}]
res xcomp_RL 1 80 [expr {$xr2-$prl}] 61.2 1
set xr1 [expr {$xr2-2*$prl}]
# plate tabs (Metal5 under the plate's lower edge, via4 from Metal4)
proc tab {x} {
    global ycap
    R m5 [expr {$x-0.5}] [expr {$ycap-1.2}] [expr {$x+0.5}] [expr {$ycap+0.3}]
    via 4 $x [expr {$ycap-0.8}]
}
via 2 $xr1 61.2 0.4; via 3 $xr1 61.2
V m4 $xr1 61.05 [expr {$ycap-0.65}]
tab $xr1
via 2 $xr2 61.2 0.4; rise R3 CR2 $xr2 61.2
# CR from the switches up to Cc's plate, in the left corridor (above the VBP, VCP jumpers)
set xcr 5.1
via 4 $xcr [ty R3 CR]; reach R3 CR $xcr
V m4 $xcr [expr {[ty R3 CR]-0.15}] [expr {$ycap-0.65}]
tab $xcr
via 4 $xcr [ty R3c CR]; reach R3c CR $xcr
# CL up to Cc_LP's plate in the right corridor
set xclr [expr {$xo+4.5}]
via 4 $xclr [ty R3 CL]; reach R3 CL $xclr
V m4 $xclr [expr {[ty R3 CL]-0.15}] [expr {$ycap-0.65}]
tab $xclr

# Y to the top plates: the middle corridor's Y jumper climbs to a TopVia1 under Cc, TopMetal1 down from the plates
set xy [expr {$xcm+1.5}]
set yv [expr {$ycap-2.2}]
V m4 $xy [ty R3b Y] [expr {$yv+0.15}]
via 4 $xy $yv 0.6
R m5 [expr {$xy-0.7}] [expr {$yv-0.7}] [expr {$xy+0.7}] [expr {$yv+0.7}]
R via5 [expr {$xy-0.35}] [expr {$yv-0.35}] [expr {$xy+0.35}] [expr {$yv+0.35}]
R m6 [expr {$xy-1.0}] [expr {$yv-1.0}] [expr {$xy+1.0}] [expr {$ycap+3.0}]
# TopMetal1 joins the plates of Cc and Cc_LP, and runs down to CBAT's
R m6 [expr {$xccr-1.2}] [expr {$ycap+30.0}] [expr {$xccl+1.6}] [expr {$ycap+34.0}]
R m6 [expr {$xcb+$wcb/2.-0.4}] 45.0 [expr {$xcb+$wcb/2.+1.6}] [expr {$ycap+3.0}]

# ================================================================ R3r: GB's switch block and the hold switches
# Right of CBAT, above MONB and MSS, under Cc_LP: meiba_out's gate switches for MON and its hold. PMOS in an
# n-well of their own: MXH first, beside CBAT, X on a short track from CBAT's bottom plate (X's own Metal5);
# then MHI2, MI2, MTP, MGP. NMOS on a p-tap line of their own: MGN, MTN, MYZ, MGZ, MI1, MHI1. YM and Y climb from
# R2 between the two halves, over two of MSS's SM columns (whose risers go down; its OUT columns' risers, up to
# R2's OUT track, pass 0.21 um either side of the jumpers), so that Y's track here is only MGP to MGN; the other
# nets climb at the row's end with GB and BFNo from R1r and ENBN from R1.
# Tracks 0.6 um clear of CBAT's plate (the wide-metal space beside a plate over 10 um) and 1 um above R2's OUT
# track; Y and YM, the signal's nodes, keep 0.8 um gaps to their neighbours. Nothing lies right of the row's end
# jumpers (9 um free up to Cc_LP's right edge), so the row can grow there without moving the rest.
set y3r 45.0
foreach {net y w} {VSS 34.4 0.6  VDD 35.3 0.6  BFAST 36.2 0.3  BFNo 36.9 0.3  GB 37.6 0.3  HOLD 38.3 0.3
                   HOLDN 39.0 0.3  YM 40.1 0.3  Y 41.2 0.3  X 42.3 0.3} { track R3r $net $y $w }
# CBAT's Metal5 plate ends 0.6 um beyond its 17 um MIM: xcb + wcb + 1.2
set xpl [expr {$xcb+$wcb+1.2}]
set w3r [expr {$xpl+0.6}]
set x $w3r
# MXH 2/0.13 (gate HOLDN: X at VDD while held); MHI2 4/0.13, with MHI1 the HOLD -> HOLDN inverter
set x [mos xout_MXH pmos 2 0.13 1 $x $y3r];      cols xout_MXH 0 R3r X; cols xout_MXH 1 R3r VDD
gate xout_MXH 0 t R3r HOLDN [expr {$x+0.45}];    set x [expr {$x+1.2}]
reach R3r X [expr {$xpl-0.2}]
set x [mos xout_MHI2 pmos 4 0.13 1 $x $y3r];     cols xout_MHI2 0 R3r VDD; cols xout_MHI2 1 R3r HOLDN
gate xout_MHI2 0 t R3r HOLD [expr {$x+0.45}];    set x [expr {$x+1.2}]
# MI2 1/0.13 (BFNo, with MI1); MTP 4/0.13 (gate BFNo) and MTN 10/0.13 (gate BFAST) pass YM to GB in fast mode
# (MPD in R1r lets GB down in low power)
set x [mos xout_MI2 pmos 1 0.13 1 $x $y3r];      cols xout_MI2 0 R3r VDD; cols xout_MI2 1 R3r BFNo
gate xout_MI2 0 t R3r BFAST [expr {$x+0.45}];    set x [expr {$x+1.2}]
set x [mos xout_MTP pmos 4 0.13 1 $x $y3r];      cols xout_MTP 0 R3r GB; cols xout_MTP 1 R3r YM
gate xout_MTP 0 t R3r BFNo [expr {$x+0.45}];     set x [expr {$x+1.2}]
# MGP 4/0.13 (gate HOLD) and MGN 10/0.13 (gate HOLDN): the gate that joins Y to MON's gate line YM
set x [mos xout_MGP pmos 4 0.13 1 $x $y3r];      cols xout_MGP 0 R3r YM; cols xout_MGP 1 R3r Y
gate xout_MGP 0 t R3r HOLD [expr {$x+0.45}];     set x [expr {$x+1.2}]
R nwell $w3r [expr {$y3r-3.6}] [expr {$x+0.5}] [expr {$y3r+5.0}]
tapstrip n [expr {$w3r+0.5}] $x [expr {$y3r+4.3}]
tie R3r VDD [expr {$x-0.3}] [expr {$y3r+4.3}]
# YM and Y up from R2 (R2's tracks reach them here), between the well and the NMOS, each on the x of one of MSS's
# SM columns below (its odd ones): YM on the first at or right of x + 0.4, Y on the next
set k 1
while {[colx xout_MSS $k] < $x+0.399} { incr k 2 }
if {$k+2 > 23} { error "R3r: YM and Y climb outside MSS's SM columns" }
set xym [colx xout_MSS $k]
set xyy [colx xout_MSS [expr {$k+2}]]
jump YM $xym {R2 R3r}
jump Y $xyy {R2 R3r}
set x [expr {$x+2.0}]
set xn3r $x
set x [mos xout_MGN nmos 10 0.13 1 $x $y3r];     cols xout_MGN 0 R3r Y; cols xout_MGN 1 R3r YM
if {[colx xout_MGN 0]-0.1 < $xyy+0.36} { error "R3r: Y's jumper comes within 0.21 um of MGN's first riser" }
gate xout_MGN 0 t R3r HOLDN [expr {$x+0.45}];    set x [expr {$x+1.2}]
set x [mos xout_MTN nmos 10 0.13 1 $x $y3r];     cols xout_MTN 0 R3r YM; cols xout_MTN 1 R3r GB
gate xout_MTN 0 t R3r BFAST [expr {$x+0.45}];    set x [expr {$x+1.2}]
# MYZ 1/0.13 (YM to VSS) and MGZ 1/0.13 (GB to VSS), both on HOLD
set x [mos xout_MYZ nmos 1 0.13 1 $x $y3r];      cols xout_MYZ 0 R3r YM; cols xout_MYZ 1 R3r VSS
gate xout_MYZ 0 t R3r HOLD [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xout_MGZ nmos 1 0.13 1 $x $y3r];      cols xout_MGZ 0 R3r GB; cols xout_MGZ 1 R3r VSS
gate xout_MGZ 0 t R3r HOLD [expr {$x+0.45}];     set x [expr {$x+1.2}]
set x [mos xout_MI1 nmos 0.5 0.13 1 $x $y3r];    cols xout_MI1 0 R3r VSS; cols xout_MI1 1 R3r BFNo
gate xout_MI1 0 t R3r BFAST [expr {$x+0.45}];    set x [expr {$x+1.2}]
set x [mos xout_MHI1 nmos 2 0.13 1 $x $y3r];     cols xout_MHI1 0 R3r VSS; cols xout_MHI1 1 R3r HOLDN
gate xout_MHI1 0 t R3r HOLD [expr {$x+0.45}];    set x [expr {$x+1.2}]
tapstrip p [expr {$xn3r-0.3}] $x 37.6
tie R3r VSS [expr {$x-0.3}] 37.6
set r3rend $x

# ================================================================ R3q: the latch on MSS's gate
# SQ = NOR(HOLD, SQB), SQB = NOR(BFAST, SQ) (meiba_out's MQP1/MQP2, MQN1/MQN2, MRP1/MRP2, MRN1/MRN2): a short row
# over R3r's NMOS, under Cc_LP, with its tracks below it (clear of R3r's devices, whose 10 um gates end 5.9 um
# above R3r's centre line). VSS, VDD, BFAST and HOLD come up the rows' end jumpers from R2 and R3r; SQ goes down
# the last of them to R2's SQ track and MSS's gate; SQB stays in the row. Each NOR's series PMOS pair is one active
# strip of two gates (the generator's 8/0.13 and 2/0.13 with 2 fingers), its middle column the node between them
# (SQ1, SQ2, which goes nowhere else); each NOR's parallel NMOS pair is one strip of two gates (4/0.13 and 1/0.13)
# with the output in the middle and VSS on both sides. In each strip the first finger's gate strap is at the
# bottom, its riser on the left, the second's on top, its riser on the right. PMOS in an n-well of their own, the
# NMOS on a p-tap line of their own.
set y3q 56.5
foreach {net y w} {VSS 51.6 0.6  VDD 52.5 0.6  BFAST 53.3 0.3  HOLD 54.0 0.3  SQ 54.7 0.3  SQB 55.4 0.3} {
    track R3q $net $y $w
}
# its n-well from 0.5 um inside the right end of R3r's (2.9 um above it), so that the row ends short of R2's end and
# the end jumpers stay where R2 puts them (checked)
set w3q [expr {$xn3r-2.0}]
set x [expr {$w3q+0.5}]
# MQP1 4/0.13 (gate HOLD, VDD to SQ1) and MQP2 4/0.13 (gate SQB, SQ1 to SQ): SQ drives MSS's 0.4 pF
set x [mos xout_MQP pmos 8 0.13 2 $x $y3q];      cols xout_MQP 0 R3q VDD; cols xout_MQP 2 R3q SQ
gate xout_MQP 0 b R3q HOLD [expr {[D xout_MQP xl]-0.45}]
gate xout_MQP 1 t R3q SQB [expr {$x+0.45}];      set x [expr {$x+1.5}]
# MRP1 1/0.13 (gate BFAST, VDD to SQ2) and MRP2 1/0.13 (gate SQ, SQ2 to SQB)
set x [mos xout_MRP pmos 2 0.13 2 $x $y3q];      cols xout_MRP 0 R3q VDD; cols xout_MRP 2 R3q SQB
gate xout_MRP 0 b R3q BFAST [expr {[D xout_MRP xl]-0.45}]
gate xout_MRP 1 t R3q SQ [expr {$x+0.45}];       set x [expr {$x+1.2}]
R nwell $w3q [expr {$y3q-3.6}] [expr {$x+0.5}] [expr {$y3q+5.0}]
tapstrip n [expr {$w3q+0.5}] $x [expr {$y3q+4.3}]
tie R3q VDD [expr {$x-0.3}] [expr {$y3q+4.3}]
set x [expr {$x+1.5}]
set xn3q $x
# MQN1 2/0.13 (gate HOLD) and MQN2 2/0.13 (gate SQB), SQ to VSS
set x [mos xout_MQN nmos 4 0.13 2 $x $y3q];      cols xout_MQN {0 2} R3q VSS; cols xout_MQN 1 R3q SQ
gate xout_MQN 0 b R3q HOLD [expr {[D xout_MQN xl]-0.45}]
gate xout_MQN 1 t R3q SQB [expr {$x+0.45}];      set x [expr {$x+1.5}]
# MRN1 0.5/0.13 (gate BFAST) and MRN2 0.5/0.13 (gate SQ), SQB to VSS
set x [mos xout_MRN nmos 1 0.13 2 $x $y3q];      cols xout_MRN {0 2} R3q VSS; cols xout_MRN 1 R3q SQB
gate xout_MRN 0 b R3q BFAST [expr {[D xout_MRN xl]-0.45}]
gate xout_MRN 1 t R3q SQ [expr {$x+0.45}];       set x [expr {$x+1.2}]
tapstrip p [expr {$xn3q-0.3}] $x [expr {$y3q-2.5}]
tie R3q VSS [expr {$x-0.3}] [expr {$y3q-2.5}]
set r3qend $x
if {$r3qend > $r2end} { error "R3q runs past R2's end" }

# The row ends' jumpers, right of R1r, R2, R3r and R3q: GB (MPD in R1r, MONB in R2, its switches in R3r), BFNo (made
# in R3r, to R1r's MB1, MB2 and MPS), ENBN (made in R1, to MYO in R2), R3r's and R3q's other nets from R2, and SQ
# (made in R3q, down to MSS in R2). HOLD's port sits at the end of its track here (R3r), and VSS's at the end of
# R2's, right of MSS and MYO.
set xj [expr {max($r1rend, $r2end, $r3rend, $r3qend)+0.5}]
foreach {net rows} {GB {R1r R2 R3r}  BFNo {R1r R3r}  ENBN {R1 R2}  VSS {R2 R3r R3q}  VDD {R2 R3r R3q}
                    BFAST {R2 R3r R3q}  HOLD {R2 R3r R3q}  SQ {R2 R3q}} {
    jump $net $xj $rows
    set xj [expr {$xj+0.7}]
}
# ENB's port at the left end of its track (R1, below VSS), right of the left corridor's jumpers
reach R1 ENB 6.6

# ---------------------------------------------------------------- the tracks themselves (Metal5)
# tracks of different nets closer than 0.24 um across (one slot shared, or neighbouring slots of two rows) keep
# their drawn ends 1 um apart along it (R2's SM, HOLD, YM, SQ and ENBN reuse slots of tracks that end further
# left)
set keys [dict keys $used]
foreach k1 $keys {
    lassign [split $k1 ,] row1 net1
    lassign [dict get $trk $row1 $net1] y1 w1
    lassign [dict get $used $k1] a1 b1
    foreach k2 $keys {
        lassign [split $k2 ,] row2 net2
        if {$net2 eq $net1 || [string compare $k1 $k2] >= 0} continue
        lassign [dict get $trk $row2 $net2] y2 w2
        if {abs($y2-$y1) - ($w1+$w2)/2. > 0.2399} continue
        lassign [dict get $used $k2] a2 b2
        if {$a2 < $b1+1.6 && $a1 < $b2+1.6} { error "$row1 $net1 and $row2 $net2 tracks meet" }
    }
}
dict for {k r} $used {
    lassign [split $k ,] row net
    lassign [dict get $trk $row $net] y w
    lassign $r a b
    H m5 $y [expr {$a-0.3}] [expr {$b+0.3}] $w
}

# ---------------------------------------------------------------- ports, labelled on Metal5 in the top cell
proc pin {name x y} {
    box values [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $name c metal5
    select area label
    port make
    select clear
}
proc pinat {name row side} {
    global used
    lassign [dict get $used "$row,$name"] a b
    pin $name [expr {$side eq "l" ? $a : $b}] [ty $row $name]
}
pinat VDD R3 r
pinat VSS R2 r
pinat IREF R1 l
pinat BFAST R1 l
pinat ENB R1 l
pinat HOLD R3r r
pinat CFAST R3 l
pinat INP R3 l
pinat INN R3 r
pinat OUT R3 r
set i 1
foreach p {VDD VSS INP INN OUT IREF BFAST CFAST ENB HOLD} { port $p index $i; incr i }

select top cell
puts "meiba_core bbox: [box values]"
puts "corridors: xcm $xcm xo $xo xp0 $xp0 r2end $r2end r3end $r3end r3rend $r3rend r3qend $r3qend xj $xj"
save meiba_core
writeall force
gds write meiba_core.gds
puts "wrote $out/meiba_core.gds"
quit -noprompt
