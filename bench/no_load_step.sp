bosun-rail load step from no load
.param ton=1u toff=1 tback=2 ripple=0 tripple=0
.include ../circuit/bosun_rail.sp
.include fixture.inc
xdut vin vout 0 vref en trim0 trim1 trim2 trim3 bosun_rail
iload vout 0 pwl(0 0 50u 0 50.1u 10m 60u 10m 60.1u 0 70u 0)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(vin) v(xdut.arm)
tran 1n 70u

* check arm from 2 us before the first edge to the end
let arm_signal = v(xdut.arm)
let arm_supply = v(vin)
set arm_from = 48u
set arm_to = 70u
.include measure/arm.ctl

* give figures only while armed
if arm_ok = 1

  * edges at 50 and 60 us, each held 10 us
  set ls_edges = ( 50u 60u )
  set ls_hold = 10u
  set ls_edge_names = ( fall_deviation_mv rise_deviation_mv )
  .include measure/load_step.ctl
end

wrdata no_load_step_wave.txt v(vout)
.endc
.end
