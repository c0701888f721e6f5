# Error amplifier layout

set out build/layout/error_amp.gds
load error_amp

# Coordinates are in um with x = 0 on the axis of the block. Metal1 carries the
# device stripes, gate straps and ties, metal2 the tracks along each row, and
# metal3 one vertical spine for each net that runs between rows.

# drawing primitives

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc metal2_run {x0 x1 y} {
    rect m2 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}]
}

proc metal3_run {x y0 y1} {
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
}

proc via1 {x y} {square via1 $x $y 0.2; square m2 $x $y 0.3}
proc via2 {x y} {square via2 $x $y 0.2; square m2 $x $y 0.4; square m3 $x $y 0.4}
proc stack {x y} {square m1 $x $y 0.3; via1 $x $y; via2 $x $y}

# device rows

proc device {kind w l fingers {extra {}}} {
    set name [string map {. p} "ea_${kind}_w${w}_l${l}_f${fingers}[join $extra {}]"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
            [list w $w l $l nf $fingers viasrc 0 viadrn 0 viagate 0 doports 0] $extra]
        load error_amp
    }
    return $name
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# A row is one multi-finger device centred at x y. Its stripes list the net of
# each diffusion contact from left to right and its gates the net of each finger.
proc row {name kind w l x y stripes gates {extra {}}} {
    if {[llength $stripes] != [llength $gates] + 1} {error "$name: stripes and gates disagree"}
    # Shift a device with gate contacts on one side only, because the generator centres its poly, not its channel.
    set shift 0.0
    if {[dict exists $extra topc]} {
        set shift [expr {0.095 * ([dict get $extra botc] - [dict get $extra topc])}]
    }
    place [device $kind $w $l [llength $gates] $extra] $x [expr {$y - $shift}]
    set ::rows($name) [dict create x $x y $y w $w l $l pitch [expr {$l + 0.38}] \
        stripes $stripes gates $gates]
}

proc row_get {name key} {dict get $::rows($name) $key}

proc stripe_x {name j} {
    set fingers [llength [row_get $name gates]]
    expr {[row_get $name x] + ($j - $fingers / 2.0) * [row_get $name pitch]}
}

proc gate_x {name k} {
    set fingers [llength [row_get $name gates]]
    expr {[row_get $name x] + ($k - ($fingers - 1) / 2.0) * [row_get $name pitch]}
}

proc strap_y {name side} {
    set offset [expr {[row_get $name w] / 2.0 + 0.29}]
    expr {$side eq "top" ? [row_get $name y] + $offset : [row_get $name y] - $offset}
}

# row wiring

# Join every stripe of a net with a metal2 track dy above the row centre, stretched to the spines at xs.
proc track {name net dy {xs {}}} {
    set y [expr {[row_get $name y] + $dy}]
    set j 0
    foreach stripe [row_get $name stripes] {
        if {$stripe eq $net} {
            via1 [stripe_x $name $j] $y
            lappend xs [stripe_x $name $j]
        }
        incr j
    }
    if {[llength $xs] == 0} {error "$name has no stripe of $net"}
    metal2_run [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    return $y
}

# Strap the gate contacts of fingers k0 to k1 in metal1.
proc gates {name k0 k1 side} {
    set half_length [expr {[row_get $name l] / 2.0 - 0.02}]
    set y [strap_y $name $side]
    rect m1 [expr {[gate_x $name $k0] - $half_length}] [expr {$y - 0.15}] \
        [expr {[gate_x $name $k1] + $half_length}] [expr {$y + 0.15}]
    return $y
}

# Carry a gate strap to the spine at x on a metal2 track, with a via at each x after it.
# Level 0 lies on the strap. Level 1 lies 0.7 um beyond it and is reached by
# metal1 stubs, so two gate nets can cross over each other's straps in one row.
proc gate_track {name side level x args} {
    set y0 [strap_y $name $side]
    set offset [expr {0.7 * $level}]
    set y [expr {$side eq "top" ? $y0 + $offset : $y0 - $offset}]
    foreach xv $args {
        if {$level > 0} {
            rect m1 [expr {$xv - 0.15}] [expr {min($y0, $y) - 0.15}] [expr {$xv + 0.15}] [expr {max($y0, $y) + 0.15}]
        }
        via1 $xv $y
    }
    metal2_run [tcl::mathfunc::min $x {*}$args] [tcl::mathfunc::max $x {*}$args] $y
    return $y
}

# Run every stripe of a rail net in metal1 to the tie strip at y.
proc rail {name net y} {
    set j 0
    foreach stripe [row_get $name stripes] {
        if {$stripe eq $net} {
            set x [stripe_x $name $j]
            rect m1 [expr {$x - 0.13}] [expr {min($y, [row_get $name y])}] \
                [expr {$x + 0.13}] [expr {max($y, [row_get $name y])}]
        }
        incr j
    }
}

# Tie the gate of finger k to stripe j beside it, for dummies and diodes.
proc tie {name k j side} {
    set xg [gate_x $name $k]
    set xs [stripe_x $name $j]
    set half_width [expr {[row_get $name w] / 2.0}]
    set y [row_get $name y]
    set x0 [expr {min($xg, $xs - 0.13)}]
    set x1 [expr {max($xg, $xs + 0.13)}]
    if {$side eq "top"} {
        rect m1 $x0 [expr {$y + $half_width - 0.4}] $x1 [expr {$y + $half_width + 0.3}]
    } else {
        rect m1 $x0 [expr {$y - $half_width - 0.3}] $x1 [expr {$y - $half_width + 0.4}]
    }
}

# Land metal1 for a via on the gate contact of one finger and return its centre.
proc pad {name k side} {
    set x [gate_x $name $k]
    set half_width [expr {[row_get $name w] / 2.0}]
    set y [row_get $name y]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.2}] [expr {$y + $half_width + 0.14}] [expr {$x + 0.2}] [expr {$y + $half_width + 0.5}]
        return [list $x [expr {$y + $half_width + 0.32}]]
    }
    rect m1 [expr {$x - 0.2}] [expr {$y - $half_width - 0.5}] [expr {$x + 0.2}] [expr {$y - $half_width - 0.14}]
    return [list $x [expr {$y - $half_width - 0.32}]]
}

# Run a metal3 spine at x through the tracks at the heights given.
proc spine {x args} {
    metal3_run $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach y $args {via2 $x $y}
}

# Draw a well or substrate tie, 1 um of diffusion full of contacts.
proc tap {kind x0 y0 x1 y1} {
    if {$kind eq "n"} {set diffusion hvnsd; set contact hvnsc} else {set diffusion hvpsd; set contact hvpsc}
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y0 + 0.02}] [expr {$x1 - 0.02}] [expr {$y1 - 0.02}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# P2: boost and low subtraction
# The diodes xsub1 and xsub2 have five fingers each, so the outer stripes are
# drains and the dummies stand 0.6 um apart instead of sharing a source.
set yP2 0.0
row P2 sg13_hv_pmos 16 2 0 $yP2 \
    {boost vin tail vin boost vin tail vin boost vin low vin tail vin low vin tail vin low} \
    [list {*}[lrepeat 9 boost] {*}[lrepeat 9 low]]   ;# xsub* w=80u ng=5, xfeed* w=64u ng=4: 16 um fingers
row P2L sg13_hv_pmos 16 2 -23.51 $yP2 {vin vin} {vin}   ;# dummy
row P2R sg13_hv_pmos 16 2  23.51 $yP2 {vin vin} {vin}   ;# dummy

# P1: p1 and p2 mirrors in three rows of 8 um fingers
# The outer rows cross p1 and p2 over the axis, and the middle row holds the
# third diode1 and outp fingers and both sources. Every row ends in a drain, so
# its dummies and the two halves of the middle row stand 0.6 um apart. The
# rows are 11 um apart, so p1 and p2 share their centre in y.
set top_gates {topc 1 botc 0}
set bottom_gates {topc 0 botc 1}
set yP1A -13.8
row P1AL sg13_hv_pmos 8 8 -21.85 $yP1A {vin vin} {vin} $top_gates                    ;# dummy
row P1A  sg13_hv_pmos 8 8   0.0  $yP1A {p1 vin op vin p2} {p1 p1 p2 p2} $top_gates  ;# xdiode1 xoutp | xmixp xdiode2
row P1AR sg13_hv_pmos 8 8  21.85 $yP1A {vin vin} {vin} $top_gates                    ;# dummy

set yP1B -24.8
row P1BL sg13_hv_pmos 8 8 -22.3  $yP1B {vin vin} {vin} $bottom_gates             ;# dummy
row P1B  sg13_hv_pmos 8 8  -8.83 $yP1B {op vin p1} {p1 p1} $bottom_gates         ;# xoutp xdiode1
row P1B2 sg13_hv_pmos 8 8   8.83 $yP1B {boost vin low} {p2 p1} $bottom_gates     ;# xsource2 | xsource1
row P1BR sg13_hv_pmos 8 8  22.3  $yP1B {vin vin} {vin} $bottom_gates             ;# dummy

set yP1C -35.8
row P1CL sg13_hv_pmos 8 8 -21.85 $yP1C {vin vin} {vin} $top_gates                    ;# dummy
row P1C  sg13_hv_pmos 8 8   0.0  $yP1C {p2 vin op vin p1} {p2 p2 p1 p1} $top_gates  ;# xdiode2 xmixp | xoutp xdiode1
row P1CR sg13_hv_pmos 8 8  21.85 $yP1C {vin vin} {vin} $top_gates                    ;# dummy

# P3: small PMOS
set yP3 -47.3
row TAIL sg13_hv_pmos 2 2    -8.0 $yP3 {vbn vin tail vin} {pbias pbias pbias}   ;# xbiasn w=2u, xtail w=4u ng=2: unit sources
row STKP sg13_hv_pmos 1 8    21.0 $yP3 {vbp vin} {vbp}                          ;# xstackp w=1u l=8u
row CASP sg13_hv_pmos 4 0.45  5.5 $yP3 {op out op out op} {vbp vbp vbp vbp} {topc 0 botc 1}   ;# xcasp w=16u ng=4
row HOLD sg13_hv_pmos 2 0.45  9.5 $yP3 {out vin} {run} {topc 0 botc 1}          ;# xhold w=2u
row RUNP sg13_hv_pmos 1 0.45 12.0 $yP3 {vin run} {run_n} {topc 1 botc 0}        ;# xrunp w=1u

# N2: cascodes under one gate strap
set yN2 -55.3
row CAS1 sg13_hv_nmos 4 0.45 -20.82 $yN2 [list {*}[lrepeat 9 c1 p1] c1] [lrepeat 18 vbn] $top_gates   ;# xcasc1 w=72u ng=18
row CASN sg13_hv_nmos 4 0.45 0 $yN2 \
    [list {*}[lrepeat 15 cc out] cc] [lrepeat 30 vbn] $top_gates                                       ;# xcasn w=120u ng=30
row CAS2 sg13_hv_nmos 4 0.45 18.33 $yN2 [list {*}[lrepeat 6 c2 p2] c2] [lrepeat 12 vbn] $top_gates    ;# xcasc2 w=48u ng=12

# N1: d1 and d2 mirrors in three rows of 8 um fingers
# Every pair of fingers shares a drain, and a cc pair where d1 meets d2 holds one
# xmixn and one xoutn finger. Each net has five fingers in either outer row and
# four in N1B, placed so that they balance about the axis, and the rows lie
# 10.8 um apart, so d1 and d2 share their centre in x and y.
set yN1A -62.9
row N1A sg13_hv_nmos 8 4 0 $yN1A \
    {vss vss c1 vss cc vss cc vss cc vss c2 vss vss} \
    {vss d1 d1 d1 d1 d1 d2 d2 d2 d2 d2 vss} $top_gates   ;# pairs: xcopy1p, xmixn, xmixn and xoutn, xoutn, xcopy2p

set yN1B -73.7
row N1B sg13_hv_nmos 8 4 0 $yN1B \
    {vss vss low vss d1 vss d2 vss boost vss vss} \
    {vss d2 d2 d1 d1 d2 d2 d1 d1 vss} $bottom_gates   ;# pairs: xsink2, xload1, xload2, xsink1

set yN1C -84.5
row N1C sg13_hv_nmos 8 4 0 $yN1C \
    {vss vss cc vss c2 vss c1 vss c1 vss cc vss vss} \
    {vss d2 d2 d2 d2 d1 d1 d1 d1 d2 d1 vss} $top_gates   ;# pairs: xoutn, xcopy2p, xcopy1p, xcopy1p, xoutn and xmixn

# subtraction idle, sources up to the strip under N1C
set yIdle -91.6
row IDLE sg13_hv_nmos 1 12 0 $yIdle {boost vss low} {nbias nbias} $bottom_gates   ;# xidle1 | xidle2

# N3: small NMOS, gates on top and sources down to the substrate strip
set yN3 -93.8
row SH1   sg13_hv_nmos 1 0.45 -20.085 $yN3 {c1 vss}   {run_n} $top_gates   ;# xshunt1 w=1u
row STKN  sg13_hv_nmos 1 5    -12.0   $yN3 {vbn vss}  {vbn}   $top_gates   ;# xstackn w=1u l=5u
row SH4   sg13_hv_nmos 1 0.45  -6.395 $yN3 {tail vss} {run_n} $top_gates   ;# xshunt4 w=1u
row SH3   sg13_hv_nmos 1 0.45  -2.585 $yN3 {cc vss}   {run_n} $top_gates   ;# xshunt3 w=1u
row RUNN  sg13_hv_nmos 1 0.45   9.915 $yN3 {run vss}  {run_n} $top_gates   ;# xrunn w=1u
row BIASP sg13_hv_nmos 1 2     18.0   $yN3 {vbp vss}  {nbias} $top_gates   ;# xbiasp w=1u
row SH2   sg13_hv_nmos 1 0.45  20.915 $yN3 {c2 vss}   {run_n} $top_gates   ;# xshunt2 w=1u

# input pair: common-centroid quad in its own well, a dummy apart at each row end
set yQA -101.3
set yQB -107.8
row QA sg13_hv_pmos 4 2 0 $yQA {d1 tail_sense d2} {ref fb}   ;# xpair1 | xpair2, w=8u ng=2: 4 um fingers
row QB sg13_hv_pmos 4 2 0 $yQB {d2 tail_sense d1} {fb ref}   ;# xpair2 | xpair1
foreach {name x y} [list QAL -4.47 $yQA QAR 4.47 $yQA QBL -4.47 $yQB QBR 4.47 $yQB] {
    row $name sg13_hv_pmos 4 2 $x $y {tail_sense tail_sense} {tail_sense}   ;# dummy
}

# sense resistor beside the quad
set xR -9.5
set yR -102.3
place [device rppd 1 7.6 1 {bar 0 guard 0}] $xR $yR   ;# xrsense w=1u l=7.6u, 2 kOhm
set y_resistor_top [expr {$yR + 4.04}]
set y_resistor_bottom [expr {$yR - 4.04}]

# tie strips between rows
set y_well_tap -19.3
set y_ntap -41.1
set y_substrate_upper -68.3
set y_substrate_lower -89.8

# spine of each net between rows
array set spine_x {
    vin -25.8  p1 -13.5  boost -1.2  low 1.2  op 3.0  out 8.3  p2 15.0
    tail -6.81  vbn -11.57  vbn_low -14.69  vbp 16.81  run 9.5  run_n 13.3
    c1 -20.5  c2 20.5  cc -3.0  d1 -5.0  d2 5.0  tail_sense -8.0
}

# P2 wiring
gates P2 0 8 bottom
gates P2 9 17 bottom
tie P2L 0 0 top
tie P2R 0 1 top
set track_y(P2,boost) [track P2 boost  4.5 $spine_x(boost)]
set track_y(P2,tail)  [track P2 tail   1.5 $spine_x(tail)]
set track_y(P2,low)   [track P2 low   -1.5 $spine_x(low)]
foreach name {P2L P2 P2R} {set track_y(P2,vin) [track $name vin -4.5 $spine_x(vin)]}
metal2_run $spine_x(vin) [stripe_x P2R 1] $track_y(P2,vin)

# P1 wiring, upper row
gates P1A 0 1 top
gates P1A 2 3 top
tie P1A 0 0 top
tie P1A 3 4 top
tie P1AL 0 0 top
tie P1AR 0 1 top
set gate_y(P1A,p1)   [gate_track P1A top 0 $spine_x(p1) $spine_x(p1)]
set gate_y(P1A,p2)   [gate_track P1A top 0 $spine_x(p2) $spine_x(p2)]
set track_y(P1A,op)  [track P1A op 0.0 $spine_x(op)]
foreach name {P1AL P1A P1AR} {rail $name vin $y_well_tap}

# P1 wiring, middle row
gates P1B 0 1 bottom
gates P1B2 0 0 bottom
gates P1B2 1 1 bottom
tie P1B 1 2 bottom
tie P1BL 0 0 bottom
tie P1BR 0 1 bottom
set gate_y(P1B,p1)    [gate_track P1B bottom 0 $spine_x(p1) $spine_x(p1) 9.5]
set gate_y(P1B,p2)    [gate_track P1B2 bottom 1 $spine_x(p2) 8.0]
set track_y(P1B,op)    [track P1B op      1.5 $spine_x(op)]
set track_y(P1B,boost) [track P1B2 boost  0.0 $spine_x(boost)]
set track_y(P1B,low)   [track P1B2 low   -1.5 $spine_x(low)]
foreach name {P1BL P1B P1B2 P1BR} {rail $name vin $y_well_tap}

# P1 wiring, lower row
gates P1C 0 1 top
gates P1C 2 3 top
tie P1C 0 0 top
tie P1C 3 4 top
tie P1CL 0 0 top
tie P1CR 0 1 top
set gate_y(P1C,p1)   [gate_track P1C top 0 $spine_x(p1) 1.0]
set gate_y(P1C,p2)   [gate_track P1C top 1 $spine_x(p2) -1.0]
set track_y(P1C,op)  [track P1C op 0.0 $spine_x(op)]
foreach name {P1CL P1C P1CR} {rail $name vin $y_ntap}

# P3 wiring
set y_pbias [gates TAIL 0 2 top]
set track_y(P3,op)  [track CASP op   0.6 $spine_x(op)]
set track_y(P3,out) [track CASP out -0.6 $spine_x(out)]
track HOLD out -0.6 $spine_x(out)
tie STKP 0 0 top

# Bring vbp to the cascode gates.
set y_cascode_gates [gates CASP 0 3 bottom]
set y_vbp -50.9
stack [row_get CASP x] $y_cascode_gates
metal3_run [row_get CASP x] $y_cascode_gates $y_vbp
via2 [row_get CASP x] $y_vbp
metal2_run [row_get CASP x] $spine_x(vbp) $y_vbp

# Join run from the drain of xrunp to the gate of xhold.
set hold_gate [pad HOLD 0 bottom]
stack {*}$hold_gate
set y_run -50.3
stack [stripe_x RUNP 1] $yP3
metal3_run [stripe_x RUNP 1] $yP3 $y_run
via2 [stripe_x RUNP 1] $y_run
metal2_run [stripe_x RUNP 1] $spine_x(run) $y_run

# Lead run_n from the gate of xrunp to its spine.
set runp_gate [pad RUNP 0 top]
rect m1 [lindex $runp_gate 0] [expr {[lindex $runp_gate 1] - 0.15}] \
    [expr {$spine_x(run_n) + 0.15}] [expr {[lindex $runp_gate 1] + 0.15}]
stack $spine_x(run_n) [lindex $runp_gate 1]

# Lift the P3 sources to the well tie above them.
foreach {name j} {TAIL 1 TAIL 3 HOLD 1 RUNP 0 STKP 1} {
    stack [stripe_x $name $j] $yP3
    metal3_run [stripe_x $name $j] $yP3 $y_ntap
    stack [stripe_x $name $j] $y_ntap
}

# N2 wiring
set half_length [expr {0.45 / 2.0 - 0.02}]
set y_vbn [strap_y CAS1 top]
rect m1 [expr {[gate_x CAS1 0] - $half_length}] [expr {$y_vbn - 0.15}] \
    [expr {[gate_x CAS2 11] + $half_length}] [expr {$y_vbn + 0.15}]
set track_y(N2,p1)  [track CAS1 p1   0.8 $spine_x(p1)]
set track_y(N2,c1)  [track CAS1 c1  -0.8 $spine_x(c1)]
set track_y(N2,out) [track CASN out  0.8 $spine_x(out)]
set track_y(N2,cc)  [track CASN cc  -0.8 $spine_x(cc)]
set track_y(N2,p2)  [track CAS2 p2   0.8 $spine_x(p2)]
set track_y(N2,c2)  [track CAS2 c2  -0.8 $spine_x(c2)]

# N1 wiring, upper row
gates N1A 1 5 top
gates N1A 6 10 top
tie N1A 0 0 top
tie N1A 11 12 top
set gate_y(N1A,d1)  [gate_track N1A top 0 $spine_x(d1) $spine_x(d1)]
set gate_y(N1A,d2)  [gate_track N1A top 0 $spine_x(d2) $spine_x(d2)]
set track_y(N1A,c1) [track N1A c1  1.8 $spine_x(c1)]
set track_y(N1A,cc) [track N1A cc  0.0 $spine_x(cc)]
set track_y(N1A,c2) [track N1A c2 -1.8 $spine_x(c2)]
rail N1A vss $y_substrate_upper

# N1 wiring, middle row
gates N1B 1 2 bottom
gates N1B 3 4 bottom
gates N1B 5 6 bottom
gates N1B 7 8 bottom
tie N1B 0 0 bottom
tie N1B 4 4 bottom
tie N1B 5 6 bottom
tie N1B 9 10 bottom
set gate_y(N1B,d1)     [gate_track N1B bottom 0 $spine_x(d1) $spine_x(d1) [stripe_x N1B 8]]
set gate_y(N1B,d2)     [gate_track N1B bottom 1 $spine_x(d2) [stripe_x N1B 2] $spine_x(d2)]
set track_y(N1B,low)   [track N1B low    0.9 $spine_x(low)]
set track_y(N1B,boost) [track N1B boost -0.9 $spine_x(boost)]
rail N1B vss $y_substrate_upper

# N1 wiring, lower row
gates N1C 1 4 top
gates N1C 5 8 top
gates N1C 9 9 top
gates N1C 10 10 top
tie N1C 0 0 top
tie N1C 11 12 top
set gate_y(N1C,d1)  [gate_track N1C top 0 $spine_x(d1) [stripe_x N1C 7] [gate_x N1C 10]]
set gate_y(N1C,d2)  [gate_track N1C top 1 $spine_x(d2) [stripe_x N1C 3] [gate_x N1C 9]]
set track_y(N1C,c2) [track N1C c2  1.8 $spine_x(c2)]
set track_y(N1C,cc) [track N1C cc  0.0 $spine_x(cc)]
set track_y(N1C,c1) [track N1C c1 -1.8 $spine_x(c1)]
rail N1C vss $y_substrate_lower

# idle wiring
set y_nbias [gates IDLE 0 1 bottom]
set track_y(IDLE,boost) [track IDLE boost 0.0 $spine_x(boost)]
set track_y(IDLE,low)   [track IDLE low   0.0 $spine_x(low)]
rail IDLE vss $y_substrate_lower

# N3 wiring
set y_substrate [expr {$yN3 - 1.65}]
foreach name {SH1 SH4 SH3 RUNN SH2} {
    set gate [pad $name 0 top]
    via1 {*}$gate
    set y_run_n [lindex $gate 1]
}
metal2_run [gate_x SH1 0] [gate_x SH2 0] $y_run_n
tie STKN 0 0 top
set nbias_gate [pad BIASP 0 top]

# Join the idle gates to the gate of xbiasp.
set x_nbias [gate_x BIASP 0]
rect m1 [gate_x IDLE 1] [expr {$y_nbias - 0.15}] [expr {$x_nbias + 0.15}] [expr {$y_nbias + 0.15}]
rect m1 [expr {$x_nbias - 0.15}] [lindex $nbias_gate 1] [expr {$x_nbias + 0.15}] $y_nbias
foreach name {SH1 STKN SH4 SH3 RUNN BIASP SH2} {
    set x [stripe_x $name 1]
    rect m1 [expr {$x - 0.13}] [expr {$y_substrate - 0.4}] [expr {$x + 0.13}] [expr {$yN3 - 0.3}]
}

# quad wiring
# The gates face each other between the rows: ref crosses in metal2, fb in metal3.
set y_upper [lindex [pad QA 0 bottom] 1]
pad QA 1 bottom
set y_lower [lindex [pad QB 0 top] 1]
pad QB 1 top
set y_middle [expr {($y_upper + $y_lower) / 2.0}]
via1 [gate_x QA 0] $y_upper
via1 [gate_x QB 1] $y_lower
rect m2 [expr {[gate_x QA 0] - 0.15}] [expr {$y_middle - 0.15}] [expr {[gate_x QA 0] + 0.15}] $y_upper
rect m2 [expr {[gate_x QB 1] - 0.15}] $y_lower [expr {[gate_x QB 1] + 0.15}] [expr {$y_middle + 0.15}]
metal2_run -3.5 [gate_x QB 1] $y_middle
stack [gate_x QA 1] $y_upper
stack [gate_x QB 0] $y_lower
metal3_run [gate_x QA 1] $y_upper $y_middle
metal3_run [gate_x QB 0] $y_middle $y_lower
rect m3 [gate_x QB 0] [expr {$y_middle - 0.2}] 3.5 [expr {$y_middle + 0.2}]
set track_y(QA,d1) [track QA d1  1.2 $spine_x(d1)]
set track_y(QA,d2) [track QA d2 -1.2 $spine_x(d2)]
set track_y(QB,d1) [track QB d1  1.2 $spine_x(d1)]
set track_y(QB,d2) [track QB d2 -1.2 $spine_x(d2)]
foreach name {QAL QA QAR} {set track_y(QA,ts) [track $name tail_sense 0 $spine_x(tail_sense)]}
foreach name {QBL QB QBR} {set track_y(QB,ts) [track $name tail_sense 0 $spine_x(tail_sense)]}

# Tie the pair's well through the outer stripes of the upper dummies.
set y_pair_tap -97.92
foreach {name j} {QAL 0 QAR 1} {
    tie $name 0 $j top
    set x [stripe_x $name $j]
    rect m1 [expr {$x - 0.13}] [expr {$yQA + 1.6}] [expr {$x + 0.13}] [expr {$y_pair_tap - 0.3}]
}
tie QBL 0 0 bottom
tie QBR 0 1 bottom

# resistor ends
metal2_run $xR $spine_x(tail) $y_resistor_top
metal2_run $xR $spine_x(tail_sense) $y_resistor_bottom

# spines
spine $spine_x(vin) $track_y(P2,vin)
foreach y [list 9.3 $y_well_tap $y_ntap] {stack $spine_x(vin) $y}
metal3_run $spine_x(vin) 9.3 $y_ntap
spine $spine_x(boost) $track_y(P2,boost) $track_y(P1B,boost) $track_y(N1B,boost) $track_y(IDLE,boost)
stack $spine_x(boost) [strap_y P2 bottom]
spine $spine_x(low) $track_y(P2,low) $track_y(P1B,low) $track_y(N1B,low) $track_y(IDLE,low)
stack $spine_x(low) [strap_y P2 bottom]
spine $spine_x(tail) $track_y(P2,tail) $y_resistor_top
stack $spine_x(tail) $yP3
stack $spine_x(tail) $yN3
spine $spine_x(p1) $gate_y(P1A,p1) $gate_y(P1B,p1) $gate_y(P1C,p1) $track_y(N2,p1)
spine $spine_x(p2) $gate_y(P1A,p2) $gate_y(P1B,p2) $gate_y(P1C,p2) $track_y(N2,p2)
spine $spine_x(op) $track_y(P1A,op) $track_y(P1B,op) $track_y(P1C,op) $track_y(P3,op)
spine $spine_x(out) $track_y(P3,out) $track_y(N2,out)
spine $spine_x(vbn) $yP3 $y_vbn
stack $spine_x(vbn) $yP3
stack $spine_x(vbn) $y_vbn
spine $spine_x(vbn_low) $y_vbn $yN3
stack $spine_x(vbn_low) $y_vbn
stack $spine_x(vbn_low) $yN3
spine $spine_x(vbp) $yP3 $y_vbp $yN3
stack $spine_x(vbp) $yP3
stack $spine_x(vbp) $yN3
spine $spine_x(run) [lindex $hold_gate 1] $y_run $yN3
stack $spine_x(run) $yN3
spine $spine_x(run_n) [lindex $runp_gate 1] $y_run_n
foreach net {c1 c2 cc} {
    spine $spine_x($net) $track_y(N2,$net) $track_y(N1A,$net) $track_y(N1C,$net) $yN3
    stack $spine_x($net) $yN3
}
foreach net {d1 d2} {
    spine $spine_x($net) $gate_y(N1A,$net) $gate_y(N1B,$net) $gate_y(N1C,$net) \
        $track_y(QA,$net) $track_y(QB,$net)
}
spine $spine_x(tail_sense) $track_y(QA,ts) $track_y(QB,ts) $y_resistor_bottom

# wells and ties
rect nwell -27.5 -50.0 27.5 10.5
tap n -26.8 8.8 26.8 9.8
foreach y [list $y_well_tap $y_ntap] {tap n -26.8 [expr {$y - 0.5}] 26.8 [expr {$y + 0.5}]}
rect nwell -6.6 -110.8 6.6 -96.8
tap n -5.88 [expr {$y_pair_tap - 0.5}] 5.88 [expr {$y_pair_tap + 0.5}]
tap p -32.2 11.5 32.2 12.5
tap p -32.2 -112.8 32.2 -111.8
tap p -32.2 -112.8 -31.2 12.5
tap p 31.2 -112.8 32.2 12.5
foreach y [list $y_substrate_upper $y_substrate_lower $y_substrate] {
    tap p -32.2 [expr {$y - 0.5}] 32.2 [expr {$y + 0.5}]
}

# ports and the probed tail
via1 29.0 $y_substrate_upper
metal2_run 28.5 29.5 $y_substrate_upper
pin vin        m3 $spine_x(vin) 0.0
pin vss        m2 29.0 $y_substrate_upper
pin ref        m2 -3.3 $y_middle
pin fb         m3 3.3 $y_middle
pin out        m3 $spine_x(out) -51.3
pin cc         m3 $spine_x(cc) -58.0
pin pbias      m1 [gate_x TAIL 1] $y_pbias
pin nbias      m1 {*}$nbias_gate
pin boost      m3 $spine_x(boost) -44.0
pin tail_sense m3 $spine_x(tail_sense) -103.8
pin run_n      m3 $spine_x(run_n) -58.0
pin tail       m3 $spine_x(tail) -58.0

file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
