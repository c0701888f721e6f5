bosun-rail start-up from enable
.param ton=1u toff=1 tback=2 ripple=0 tripple=0
.include ../circuit/bosun_rail.sp
.include fixture.inc
xdut vin vout 0 vref en trim0 trim1 trim2 trim3 bosun_rail
rload vout 0 120

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(en) v(vin) v(xdut.arm) v(xdut.xamp.tail) v(xdut.tail_sense)
tran 2n 40u
let tail = v(xdut.xamp.tail) - v(xdut.tail_sense)
set st_from = 0
set st_peak_from = 0
set st_to = 40u
.include measure/startup.ctl

* time en to arm
let arm_signal = v(xdut.arm)
let arm_supply = v(vin)
.include measure/arm_delay.ctl
.endc
.end
