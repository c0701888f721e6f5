ringing without an output node
* the waveform of ringing_first_worst on a node of another name
vrail rail 0 pwl(0 1.2000 10u 1.2000 10.01u 1.1600 10.5u 1.2000 11.9u 1.2000 11.95u 1.2200 11.99u 1.2000 13u 1.2000 13.1u 1.2050 13.2u 1.1950 13.3u 1.2000 16u 1.2000 16.01u 1.2500 16.5u 1.2000 19u 1.2000 19.1u 1.2030 19.2u 1.1970 19.3u 1.2000 22u 1.2000)
rrail rail 0 1k
.control
tran 5n 22u
set rg_edges = ( 10u 16u )
set rg_hold = 6u
set rg_after = 2u
.include ../../bench/measure/ringing.ctl
.endc
.end
