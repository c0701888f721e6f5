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

# P1: p1 group (outp diode1 outp source1 outp) and p2 group (mixp diode2 source2 mixp)
set yP1 -17.5
row P1 sg13_hv_pmos 16 2 0 $yP1 \
    {vin vin op vin p1 vin op vin low vin op vin op vin p2 vin boost vin op vin vin} \
    [list vin {*}[lrepeat 10 p1] {*}[lrepeat 8 p2] vin]   ;# w=32u ng=2, w=96u ng=6, w=64u ng=4: 16 um fingers

# P3: small PMOS
set yP3 -33.0
row TAIL sg13_hv_pmos 2 2    -8.0 $yP3 {vbn vin tail vin} {pbias pbias pbias}   ;# xbiasn w=2u, xtail w=4u ng=2: unit sources
row STKP sg13_hv_pmos 1 8    21.0 $yP3 {vbp vin} {vbp}                          ;# xstackp w=1u l=8u
row CASP sg13_hv_pmos 4 0.45  5.5 $yP3 {op out op out op} {vbp vbp vbp vbp} {topc 0 botc 1}   ;# xcasp w=16u ng=4
row HOLD sg13_hv_pmos 2 0.45  9.5 $yP3 {out vin} {run} {topc 0 botc 1}          ;# xhold w=2u
row RUNP sg13_hv_pmos 1 0.45 12.0 $yP3 {vin run} {run_n} {topc 1 botc 0}        ;# xrunp w=1u

# N2: cascodes under one gate strap
set yN2 -41.0
set top_gates {topc 1 botc 0}
row CAS1 sg13_hv_nmos 4 0.45 -15.84 $yN2 {c1 p1 c1 p1 c1 p1 c1} [lrepeat 6 vbn] $top_gates   ;# xcasc1 w=24u ng=6
row CASN sg13_hv_nmos 4 0.45 0 $yN2 \
    [list {*}[lrepeat 15 cc out] cc] [lrepeat 30 vbn] $top_gates                             ;# xcasn w=120u ng=30
row CAS2 sg13_hv_nmos 4 0.45 15.84 $yN2 {c2 p2 c2 p2 c2 p2 c2} [lrepeat 6 vbn] $top_gates    ;# xcasc2 w=24u ng=6

# N1: d1 group (mixn load1 copy1p sink1 mixn) and d2 group (outn load2 outn copy2p outn sink2)
set yN1 -48.5
row N1 sg13_hv_nmos 8 2 0 $yN1 \
    {vss vss cc vss d1 vss c1 vss boost vss cc vss cc vss d2 vss cc vss c2 vss cc vss low vss vss} \
    [list vss {*}[lrepeat 10 d1] {*}[lrepeat 12 d2] vss]   ;# w=16u ng=2, w=32u ng=4, w=48u ng=6: 8 um fingers

# N3: small NMOS, gates on top and sources down to the substrate strip
set yN3 -56.0
row SH1   sg13_hv_nmos 1 0.45 -20.085 $yN3 {c1 vss}   {run_n} $top_gates   ;# xshunt1 w=1u
row STKN  sg13_hv_nmos 1 5    -12.0   $yN3 {vbn vss}  {vbn}   $top_gates   ;# xstackn w=1u l=5u
row SH4   sg13_hv_nmos 1 0.45  -6.395 $yN3 {tail vss} {run_n} $top_gates   ;# xshunt4 w=1u
row SH3   sg13_hv_nmos 1 0.45  -2.585 $yN3 {cc vss}   {run_n} $top_gates   ;# xshunt3 w=1u
row RUNN  sg13_hv_nmos 1 0.45   9.915 $yN3 {run vss}  {run_n} $top_gates   ;# xrunn w=1u
row BIASP sg13_hv_nmos 1 2     18.0   $yN3 {vbp vss}  {nbias} $top_gates   ;# xbiasp w=1u
row SH2   sg13_hv_nmos 1 0.45  20.915 $yN3 {c2 vss}   {run_n} $top_gates   ;# xshunt2 w=1u

# input pair: common-centroid quad in its own well, a dummy apart at each row end
set yQA -63.5
set yQB -70.0
row QA sg13_hv_pmos 4 2 0 $yQA {d1 tail_sense d2} {ref fb}   ;# xpair1 | xpair2, w=8u ng=2: 4 um fingers
row QB sg13_hv_pmos 4 2 0 $yQB {d2 tail_sense d1} {fb ref}   ;# xpair2 | xpair1
foreach {name x y} [list QAL -4.47 $yQA QAR 4.47 $yQA QBL -4.47 $yQB QBR 4.47 $yQB] {
    row $name sg13_hv_pmos 4 2 $x $y {tail_sense tail_sense} {tail_sense}   ;# dummy
}

# sense resistor beside the quad
set xR -9.5
set yR -64.5
place [device rppd 1 7.6 1 {bar 0 guard 0}] $xR $yR   ;# xrsense w=1u l=7.6u, 2 kOhm
set y_resistor_top [expr {$yR + 4.04}]
set y_resistor_bottom [expr {$yR - 4.04}]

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

# P1 wiring
gates P1 1 10 top
gates P1 11 18 top
tie P1 0 0 top
tie P1 19 20 top
set track_y(P1,vin)   [track P1 vin    6.0 $spine_x(vin)]
set track_y(P1,p1)    [track P1 p1     4.0 $spine_x(p1)]
set track_y(P1,p2)    [track P1 p2     2.0 $spine_x(p2)]
set track_y(P1,op)    [track P1 op     0.0 $spine_x(op)]
set track_y(P1,low)   [track P1 low   -2.0 $spine_x(low)]
set track_y(P1,boost) [track P1 boost -4.0 $spine_x(boost)]

# P3 wiring
set y_pbias [gates TAIL 0 2 top]
set track_y(P3,op)  [track CASP op   0.6 $spine_x(op)]
set track_y(P3,out) [track CASP out -0.6 $spine_x(out)]
track HOLD out -0.6 $spine_x(out)
tie STKP 0 0 top

# Bring vbp to the cascode gates.
set y_cascode_gates [gates CASP 0 3 bottom]
set y_vbp -36.6
stack [row_get CASP x] $y_cascode_gates
metal3_run [row_get CASP x] $y_cascode_gates $y_vbp
via2 [row_get CASP x] $y_vbp
metal2_run [row_get CASP x] $spine_x(vbp) $y_vbp

# Join run from the drain of xrunp to the gate of xhold.
set hold_gate [pad HOLD 0 bottom]
stack {*}$hold_gate
set y_run -36.0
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
set y_ntap -26.8
foreach {name j} {TAIL 1 TAIL 3 HOLD 1 RUNP 0 STKP 1} {
    stack [stripe_x $name $j] $yP3
    metal3_run [stripe_x $name $j] $yP3 $y_ntap
    stack [stripe_x $name $j] $y_ntap
}

# N2 wiring
set half_length [expr {0.45 / 2.0 - 0.02}]
set y_vbn [strap_y CAS1 top]
rect m1 [expr {[gate_x CAS1 0] - $half_length}] [expr {$y_vbn - 0.15}] \
    [expr {[gate_x CAS2 5] + $half_length}] [expr {$y_vbn + 0.15}]
set track_y(N2,p1)  [track CAS1 p1   0.8 $spine_x(p1)]
set track_y(N2,c1)  [track CAS1 c1  -0.8 $spine_x(c1)]
set track_y(N2,out) [track CASN out  0.8 $spine_x(out)]
set track_y(N2,cc)  [track CASN cc  -0.8 $spine_x(cc)]
set track_y(N2,p2)  [track CAS2 p2   0.8 $spine_x(p2)]
set track_y(N2,c2)  [track CAS2 c2  -0.8 $spine_x(c2)]

# N1 wiring
set y_d_gates [gates N1 1 10 bottom]
gates N1 11 22 bottom
tie N1 0 0 top
tie N1 23 24 top
set track_y(N1,vss)   [track N1 vss    3.15 {-30.0 30.0}]
set track_y(N1,c1)    [track N1 c1     2.25 $spine_x(c1)]
set track_y(N1,cc)    [track N1 cc     1.35 $spine_x(cc)]
set track_y(N1,boost) [track N1 boost  0.45 $spine_x(boost)]
set track_y(N1,low)   [track N1 low   -0.45 $spine_x(low)]
set track_y(N1,d1)    [track N1 d1    -1.35 $spine_x(d1)]
set track_y(N1,d2)    [track N1 d2    -2.25 $spine_x(d2)]
set track_y(N1,c2)    [track N1 c2    -3.15 $spine_x(c2)]
foreach x {-30.0 30.0} {square via1 $x $track_y(N1,vss) 0.2}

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
set y_pair_tap -60.12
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
spine $spine_x(vin) $track_y(P2,vin) $track_y(P1,vin)
stack $spine_x(vin) 9.3
stack $spine_x(vin) $y_ntap
metal3_run $spine_x(vin) 9.3 $y_ntap
spine $spine_x(boost) $track_y(P2,boost) $track_y(P1,boost) $track_y(N1,boost)
stack $spine_x(boost) [strap_y P2 bottom]
spine $spine_x(low) $track_y(P2,low) $track_y(P1,low) $track_y(N1,low)
stack $spine_x(low) [strap_y P2 bottom]
spine $spine_x(tail) $track_y(P2,tail) $y_resistor_top
stack $spine_x(tail) $yP3
stack $spine_x(tail) $yN3
spine $spine_x(p1) [strap_y P1 top] $track_y(P1,p1) $track_y(N2,p1)
stack $spine_x(p1) [strap_y P1 top]
spine $spine_x(p2) [strap_y P1 top] $track_y(P1,p2) $track_y(N2,p2)
stack $spine_x(p2) [strap_y P1 top]
spine $spine_x(op) $track_y(P1,op) $track_y(P3,op)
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
    spine $spine_x($net) $track_y(N2,$net) $track_y(N1,$net)
    metal3_run $spine_x($net) $track_y(N1,$net) $yN3
    stack $spine_x($net) $yN3
}
foreach net {d1 d2} {
    spine $spine_x($net) $track_y(N1,$net) $track_y(QA,$net) $track_y(QB,$net)
    stack $spine_x($net) $y_d_gates
}
spine $spine_x(tail_sense) $track_y(QA,ts) $track_y(QB,ts) $y_resistor_bottom

# wells and ties
rect nwell -27.1 -35.7 27.1 10.5
tap n -26.4 8.8 26.4 9.8
tap n -26.4 [expr {$y_ntap - 0.5}] 26.4 [expr {$y_ntap + 0.5}]
rect nwell -6.6 -73.0 6.6 -59.0
tap n -5.88 [expr {$y_pair_tap - 0.5}] 5.88 [expr {$y_pair_tap + 0.5}]
tap p -30.5 11.5 30.5 12.5
tap p -30.5 -75.0 30.5 -74.0
tap p -30.5 -75.0 -29.5 12.5
tap p 29.5 -75.0 30.5 12.5
tap p -30.5 [expr {$y_substrate - 0.5}] 30.5 [expr {$y_substrate + 0.5}]

# ports and the probed tail
pin vin        m3 $spine_x(vin) 0.0
pin vss        m2 29.0 $track_y(N1,vss)
pin ref        m2 -3.3 $y_middle
pin fb         m3 3.3 $y_middle
pin out        m3 $spine_x(out) -37.0
pin cc         m3 $spine_x(cc) -45.0
pin pbias      m1 [gate_x TAIL 1] $y_pbias
pin nbias      m1 {*}$nbias_gate
pin boost      m3 $spine_x(boost) -30.0
pin tail_sense m3 $spine_x(tail_sense) -66.0
pin run_n      m3 $spine_x(run_n) -45.0
pin tail       m3 $spine_x(tail) -45.0

file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
