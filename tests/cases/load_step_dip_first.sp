load step with the larger excursion on the first edge
* 100 mV dip at 30 us back to 1.19 V by 31 us, 60 mV bump at 40 us back to 1.2 V by 40.5 us
vout vout 0 pwl(0 1.2 30u 1.2 30.1u 1.1 31u 1.19 40u 1.19 40.1u 1.25 40.5u 1.2 50u 1.2)
rout vout 0 1k
.control
tran 5n 50u
set ls_edges = ( 30u 40u )
set ls_hold = 10u
set ls_edge_names = ( first_mv second_mv )
.include ../../bench/measure/load_step.ctl
.endc
.end
