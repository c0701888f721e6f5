bosun-rail ringing after small load steps
.param level=1m ton=1u toff=1 tback=2 ripple=0 tripple=0
.include ../circuit/bosun_rail.sp
.include fixture.inc
xdut vin vout 0 vref en trim0 trim1 trim2 trim3 bosun_rail

* Bring the load to level after the soft start, then step it up by 1 mA and back with 10 ns edges.
iload vout 0 pwl(0 0 20u 0 21u {level} 50u {level} 50.01u {level+1m} 56u {level+1m} 56.01u {level} 62u {level})

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(vin) v(xdut.arm)

* run with steps of at most 5 ns
* Steps held at 1 ns took 62,000 points, most of them in the start-up. At
* 5 ns the ripple moved by 0.11 mV at most, at slow_cold and 9 mA, whose
* window opens while the output is still 1.3 mV below its settled level.
tran 1n 62u 0 5n

* check arm from 2 us before the first edge to the end
let arm_signal = v(xdut.arm)
let arm_supply = v(vin)
set arm_from = 48u
set arm_to = 62u
.include measure/arm.ctl

* give figures only while armed
if arm_ok = 1

  * edges at 50 and 56 us, each held 6 us, judged from 2 us after the edge
  set rg_edges = ( 50u 56u )
  set rg_hold = 6u
  set rg_after = 2u
  .include measure/ringing.ctl
end
.endc
.end
