#!/usr/bin/env tclsh
# Load-step plot

lassign $argv output step_data no_load_data
if {$step_data eq "" || ![file exists $step_data]} {
    puts stderr "error: no waveform at '$step_data', run the load_step bench first"
    exit 1
}
if {$no_load_data ne "" && ![file exists $no_load_data]} {
    puts stderr "error: no waveform at '$no_load_data'"
    exit 1
}

# plot both steps around their edges with gnuplot
set script [file join [file dirname $step_data] load_step.gp]
set handle [open $script w]
puts $handle "set terminal png size 720,400 font ',10'"
puts $handle "set output '$output'"
puts $handle "set xlabel 'time (us)'"
puts $handle "set ylabel 'vout (V)'"
puts $handle "set title 'Load step to 10 mA and back, 100 ns edges, typical corner, amplifier extracted'"
puts $handle "set grid"
puts $handle "set key bottom right"
puts $handle "set xrange \[48:70\]"
set curves [list "'$step_data' using (\$1*1e6):2 with lines linewidth 2 title 'from 0.1 mA'"]
if {$no_load_data ne ""} {
    lappend curves "'$no_load_data' using (\$1*1e6):2 with lines linewidth 2 dashtype 2 title 'from no load'"
} else {
    puts "no waveform of the step from no load given, drawing the 0.1 mA step alone"
}
puts $handle "plot [join $curves {, }]"
close $handle
puts "plotting $step_data $no_load_data"
exec gnuplot $script
puts "wrote $output"
