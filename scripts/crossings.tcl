#!/usr/bin/env tclsh
# Corner crossings

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config crossings/bosun_rail_crossings.toml
set output doc/crossings.rst
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set jobs [expr {[info exists env(CROSSINGS_JOBS)] ? $env(CROSSINGS_JOBS) : 2}]

# shortest bench of each block, in the order they are run
set benches {
    bias             bias_start
    enable           enable_sequence
    feedback_divider divider_taps
    feedback_divider divider_pole
    error_amp        adaptive
    slew_boost       slew_boost
    "whole loop"     regulation
}

# crossings declared in the configuration: process, temperature, input, passives
set corners {
    slow_cold_high_vin      ss -20 3.6 wcs
    fast_hot_low_vin        ff  85 2.4 bcs
    slow_cold_fast_passives ss -20 2.4 bcs
    fast_hot_slow_passives  ff  85 3.6 wcs
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# rst simple table from a header and rows
proc table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap w $widths { string repeat = $w }] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        set cells {}
        set i 0
        foreach cell $row {
            lappend cells [format "%-*s" [lindex $widths $i] $cell]
            incr i
        }
        lappend lines [string trimright [join $cells "  "]]
        if {[llength $lines] == 2} { lappend lines $rule }
    }
    lappend lines $rule
    return [join $lines "\n"]
}

set bench_names {}
foreach {block bench} $benches { lappend bench_names $bench }
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set figure_rows {}
set row_rows {}
set findings {}
set commands {}
set broken 0

foreach {corner process temp vdd passives} $corners {
    set out build/crossings/$corner
    set command [list $signoff sim $config {*}$bench_names --corner $corner --samples 0 -j $jobs --out $out]
    lappend commands [join $command]
    puts "crossing $corner: [join $command]"

    # run every bench at this crossing
    set status [catch {exec {*}$command 2>@1} log]
    file mkdir $out
    set handle [open $out.log w]
    puts $handle $log
    close $handle

    # figures of each bench from its own run log
    foreach {block bench} $benches {
        set runs [glob -nocomplain -directory $out/spec/$bench -type d *]
        if {[llength $runs] == 0} {
            incr broken
            lappend findings "$block ($bench) did not run at $corner."
            lappend figure_rows [list $block $bench $corner "(none)" "did not run"]
            puts "  $bench: did not run"
            continue
        }
        foreach run [lsort $runs] {
            set run_log [file join $run run.log]
            if {![file exists $run_log]} {
                incr broken
                lappend findings "$block ($bench) left no log at $corner."
                lappend figure_rows [list $block $bench $corner "(none)" "no log"]
                puts "  $bench: no log"
                continue
            }
            set count 0
            set errors {}
            set hints {}
            foreach line [split [read_text $run_log] "\n"] {
                if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
                    lappend figure_rows [list $block $bench $corner $key [format %.4g $value]]
                    incr count
                }
                if {[regexp {^error:|^Error|simulation\(s\) aborted|doAnalyses: } $line]} {
                    lappend errors [string trim $line]
                }
                if {[regexp {^Warning from checkvalid: (.*)$} $line -> hint]} {
                    lappend hints [string trim $hint]
                }
            }

            # name the first missing vector as the reason, else the first error
            if {$count == 0 || [llength $errors] > 0} {
                incr broken
                set reason "no figure printed"
                if {[llength $hints] > 0} {
                    set reason [lindex $hints 0]
                } elseif {[llength $errors] > 0} {
                    set reason [lindex $errors 0]
                }
                lappend findings "$block ($bench) failed to run at $corner: $reason"
                lappend figure_rows [list $block $bench $corner "(failed)" $reason]
                puts "  $bench: failed, $reason"
            } else {
                puts "  $bench: $count figures"
            }
        }
    }

    # verdict of each row as signoff prints it
    foreach line [split $log "\n"] {
        if {[regexp {^row (\S+), ([^:]+): (\S+) (\S*) ?\((at (?:most|least) [^)]+)\)} $line -> row verdict value unit limit]} {
            lappend row_rows [list $row $corner "$value $unit" $limit $verdict]
            if {![string match "met*" $verdict]} {
                lappend findings "Row $row is $verdict at $corner: $value $unit against $limit."
            }
        } elseif {[regexp {^row (\S+), (.*)$} $line -> row rest]} {
            lappend row_rows [list $row $corner "" "" $rest]
            lappend findings "Row $row at $corner: $rest"
        }
    }
    if {$status && [llength $findings] == 0} {
        incr broken
        lappend findings "signoff sim stopped at $corner: [lindex [split [string trim $log] "\n"] end]"
    }
}

# write the record
set text "Corner crossings
================

The locked corners pair slow transistors with the cold end, the lowest input and
slow passives, and fast transistors with the hot end, the highest input and fast
passives. Each block's shortest testbench is also run once at the crossings of
those ranges that the locked corners leave out. These runs are outside CI, and
you repeat them with \`\`make crossings\`\`, which rewrites this page.

The crossings are declared as corners of their own in
\`\`crossings/bosun_rail_crossings.toml\`\`, which includes the sign-off
configuration, so every row keeps its limit. The passive crossings keep the
transistors at the temperature and input of their own locked corner, so that
only the passives change against it.

[table {corner process temperature input passives} [lmap {c p t v r} $corners {list $c $p "$t C" "$v V" "res, cap, hbt $r"}]]

Commands
--------

Run on $date, one command for each crossing:

[join [lmap c $commands {string cat "    " $c}] "\n\n"]

Figures
-------

Every figure that each testbench printed. The logic level of en and trim (vlogic)
follows the transistor corner, 1.08 V at ss and 1.32 V at ff, and vref is 0.6 V.

[table {block testbench corner figure value} $figure_rows]

Rows
----

The limit and verdict of each row on these testbenches, as signoff prints them.
Rows run with mismatch samples are left out here (\`\`--samples 0\`\`), so the
adaptive factor and slew_boost's idle current are printed without their rows.

[table {row corner value limit verdict} $row_rows]

Findings
--------

"
if {[llength $findings] == 0} {
    append text "Every block ran at every crossing and every row held.\n"
} else {
    foreach finding $findings { append text "- $finding\n" }
}
set handle [open $output w]
puts -nonewline $handle $text
close $handle
puts "wrote $output"

if {$broken > 0} {
    puts "crossings: $broken testbench runs failed"
    exit 1
}
puts "crossings: every testbench ran"
