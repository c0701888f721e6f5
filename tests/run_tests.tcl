#!/usr/bin/env tclsh
# Measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set passed 0
set failed 0
set missed {}

# cases that fail and stay in the suite as listed misses
set known_misses {}

# complex arithmetic for the expected loop gains
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cinv {a} { cdiv {1 0} $a }
proc parallel {args} {
    set sum {0 0}
    foreach z $args { set sum [cadd $sum [cinv $z]] }
    cinv $sum
}

# impedances at angular frequency w
proc zr {r} { list $r 0 }
proc zc {c w} { list 0 [expr {-1.0/($w*$c)}] }
proc zl {l w} { list 0 [expr {$w*$l}] }

# return ratio of the three loop cases
proc loop_gain {kind w} {
    set g1 1e-3; set r1 100e3; set c1 159.15e-12; set g2 10e-3; set r2 1e3; set c2 15.915e-12; set ry 1e6
    set za [parallel [zr $r1] [zc $c1 $w]]
    set first [cmul [list $g1 0] $za]
    switch $kind {
        two_pole {
            set zx [parallel [zr $r2] [zc $c2 $w] [zr $ry]]
            return [cmul $first [cmul [list $g2 0] $zx]]
        }
        resonant {
            set zb [parallel [zr $r2] [zc $c2 $w]]
            set load [parallel [zc 10e-12 $w] [zr $ry]]
            set h [cdiv $load [cadd [cadd [zr 17.69] [zl 2.815e-6 $w]] $load]]
            return [cmul [cmul $first [cmul [list $g2 0] $zb]] $h]
        }
        notch {
            set zb [parallel [zr $r2] [zc $c2 $w]]
            set shunt [parallel [cadd [cadd [zr 10] [zl 25.33e-6 $w]] [zc 1e-9 $w]] [zr $ry]]
            set h [cdiv $shunt [cadd [zr 1e3] $shunt]]
            return [cmul [cmul $first [cmul [list $g2 0] $zb]] $h]
        }
    }
}

# smallest phase margin over every unity crossing, on a fine grid
proc expected_margin {kind} {
    set pi [expr {acos(-1)}]
    set previous {}
    set unwrapped 0
    set best 1e9
    set best_freq 0
    for {set k 0} {$k <= 60000} {incr k} {
        set f [expr {1e3 * pow(10, $k / 10000.0)}]
        lassign [loop_gain $kind [expr {2*$pi*$f}]] re im
        set mag [expr {20*log10(hypot($re, $im))}]
        set phase [expr {atan2($im, $re)*180/$pi}]
        if {$previous ne ""} {
            lassign $previous pf pmag pphase
            set step [expr {$phase - $pphase}]
            while {$step > 180} { set step [expr {$step - 360}] }
            while {$step < -180} { set step [expr {$step + 360}] }
            set unwrapped [expr {$unwrapped + $step}]
            if {($pmag >= 0) != ($mag >= 0)} {
                set margin [expr {180 + $unwrapped}]
                if {$margin < $best} { set best $margin; set best_freq $f }
            }
        } else {
            set unwrapped $phase
        }
        set previous [list $f $mag $phase]
    }
    return [list $best $best_freq]
}

# run one case deck and collect its figures and errors
proc run_case {name} {
    global cases
    set log ""
    catch {exec ngspice -b [file join $cases $name.sp] 2>@1} log
    set figures [dict create]
    set errors {}
    foreach line [split $log "\n"] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
        if {[regexp {^error:} $line]} { lappend errors $line }
    }
    return [list $figures $errors]
}

proc report {name ok detail} {
    global passed failed missed known_misses
    if {$ok} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $known_misses} {
        lappend missed $name
        puts "miss  $name ($detail), listed"
    } else {
        incr failed
        puts "FAIL  $name ($detail)"
    }
}

# a case whose figures must match within a tolerance
proc expect {name wanted} {
    lassign [run_case $name] figures errors
    set ok 1
    set detail ""
    foreach {key value tolerance} $wanted {
        if {![dict exists $figures $key]} {
            set ok 0; append detail "$key missing "
            continue
        }
        set got [dict get $figures $key]
        if {abs($got - $value) > $tolerance} {
            set ok 0; append detail "$key $got, wanted $value "
        }
    }
    if {[llength $errors] > 0} { set ok 0; append detail "errors: $errors" }
    report $name $ok [string trim $detail]
}

# a case that must print an error and none of the figures
proc expect_failure {name keys} {
    lassign [run_case $name] figures errors
    set printed {}
    foreach key $keys {
        if {[dict exists $figures $key]} { lappend printed $key }
    }
    set ok [expr {[llength $printed] == 0 && [llength $errors] > 0}]
    report $name $ok "printed: [expr {[llength $printed] ? $printed : {none}}], errors: [llength $errors]"
}

puts "measurement tests in $cases"

# loop margin at one cut
foreach {name kind} {loop_two_pole two_pole loop_resonant resonant loop_notch notch} {
    lassign [expected_margin $kind] margin freq
    puts "expected $name: margin [format %.2f $margin] deg at [format %.4g $freq] Hz"
    expect $name [list margin_deg $margin 1.5 crossover_hz $freq [expr {0.03*$freq}]]
}
expect_failure loop_no_crossing margin_deg
expect_failure loop_positive margin_deg

# smaller of the two cuts
expect margin_gate_worst {phase_margin_deg 41.25 0.01}
expect margin_fb_worst {phase_margin_deg 41.25 0.01}
expect_failure margin_not_regulating phase_margin_deg
expect_failure margin_fb_invalid phase_margin_deg

# regulation windows
expect regulation_worst_middle {error_pct 1.0 0.01}
expect regulation_worst_last {error_pct 1.0 0.01}
expect_failure regulation_missing error_pct

# load-step deviation and settling
expect load_step_dip_first {deviation_mv 100 0.5 settling_us 0.881 0.02 first_mv 100 0.5 second_mv 60 0.5}
expect load_step_bump_last {deviation_mv 120 0.5 settling_us 1.347 0.02 first_mv 40 0.5 second_mv 120 0.5}
expect_failure load_step_short deviation_mv

# supply rejection by lock-in
expect psrr_known {psrr_db 30.458 0.05}
expect psrr_gain {psrr_db -9.542 0.05}
expect_failure psrr_flat psrr_db

# start-up
expect startup_known {t90_us 11.296 0.02 vout_peak_v 1.25 0.001 tail_peak_ratio 4.0 0.01}
expect_failure startup_short t90_us

# adaptive factor
expect adaptive_high_worst {b_factor 0.8 0.001}
expect adaptive_low_worst {b_factor 0.8 0.001}
expect_failure adaptive_dead b_factor

# supply current
expect current_known {iq_ua 100 0.05}
expect current_reversed {iq_ua -100 0.05}
expect_failure current_missing iq_ua

# ringing late in each hold
expect ringing_first_worst {ripple_mv 10 0.05}
expect ringing_last_worst {ripple_mv 10 0.05}
expect_failure ringing_short ripple_mv
expect_failure ringing_missing ripple_mv

# slew_boost charge after an input step
expect boost_first_worst {boost_charge_pc 0.8 0.005 boost_up_pc 0.3 0.005 boost_down_pc 0.5 0.005}
expect boost_last_worst {boost_charge_pc 0.8 0.005 boost_up_pc 0.3 0.005 boost_down_pc 0.5 0.005}
expect_failure boost_short boost_charge_pc
expect_failure boost_missing boost_charge_pc
expect_failure boost_no_run {boost_charge_pc boost_up_pc boost_down_pc}

# slew_boost armed over the judged window
expect arm_known {arm_low_v 2.2 0.01 armed_figure 1 0}
expect arm_deeper_first {arm_low_v 2.2 0.01}
expect arm_deeper_last {arm_low_v 2.2 0.01}
expect arm_follows_vin {arm_low_v 2.7 0.01}
expect_failure arm_low {arm_low_v armed_figure}
expect_failure arm_low_against_vin {arm_low_v armed_figure}
expect_failure arm_late {arm_low_v armed_figure}
expect_failure arm_short {arm_low_v armed_figure}
expect_failure arm_missing {arm_low_v armed_figure}
expect_failure arm_no_run {arm_low_v armed_figure}

# time from en to arm
expect arm_delay_known {arm_us 17.9008 0.005}
expect arm_delay_falling_first {arm_us 17.9008 0.005}
expect_failure arm_delay_falls arm_us
expect_failure arm_delay_half_vin arm_us
expect_failure arm_delay_no_en arm_us
expect_failure arm_delay_missing arm_us
expect_failure arm_delay_no_run arm_us

puts "listed misses: [expr {[llength $missed] ? $missed : {none}}]"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
