bosun-rail loop stability
.param iload=1m
.include ../circuit/bosun_rail.sp
.include bosun_rail_probed.sp
.include stability_fixture.sp

.control
set num_threads=1
option method=gear
* 50 us, three times the slowest start-up
* Steps of 100 ns stopped the transient op with timestep too small at fast_hot
* and 1 mA, and 50 ns gives the same margin there.
set st_settle = 50u
set st_step = 50n
.include measure/stability_op.ctl
.include measure/stability_cuts.ctl
.endc
.end
