load step with the larger excursion on the second edge
* 40 mV dip at 30 us back to 1.19 V by 30.5 us, 120 mV bump at 40 us back to 1.2 V by 41.5 us
vout vout 0 pwl(0 1.2 30u 1.2 30.1u 1.16 30.5u 1.19 40u 1.19 40.1u 1.31 41.5u 1.2 50u 1.2)
rout vout 0 1k
.control
tran 5n 50u
set ls_edges = ( 30u 40u )
set ls_hold = 10u
set ls_edge_names = ( first_mv second_mv )
.include ../../bench/measure/load_step.ctl
.endc
.end
