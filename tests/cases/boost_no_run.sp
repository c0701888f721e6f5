slew_boost charge after a transient that did not run
* as boost_first_worst, but the analysis is missing, so there is no time vector
vup up 0 pwl(0 1e-07 10.1u 1e-07 10.11u 3.1e-06 10.2u 3.1e-06 10.21u 1e-07 20.1u 1e-07 20.11u 1.1e-06 20.2u 1.1e-06 20.21u 1e-07 24u 1e-07)
rup up 0 1k
vdown down 0 pwl(0 5e-08 10.1u 5e-08 10.11u 5.05e-06 10.2u 5.05e-06 10.21u 5e-08 20.1u 5e-08 20.11u 2.05e-06 20.2u 2.05e-06 20.21u 5e-08 24u 5e-08)
rdown down 0 1k
.control
let boost_up = v(up)
let boost_down = v(down)
set bc_edges = ( 10u 20u )
set bc_span = 2u
set bc_idle = 1u
.include ../../bench/measure/boost_charge.ctl
.endc
.end
