arm following a falling input
* vin and arm step from 3 V down to 2.7 V at 20 us, so arm never falls below half of vin
vvin vin 0 pwl(0 3 20u 3 20.1u 2.7 30u 2.7)
varm arm 0 pwl(0 0 5u 0 5.01u 3 20u 3 20.1u 2.7 30u 2.7)
rvin vin 0 1k
rarm arm 0 1k
.control
tran 5n 30u
let arm_signal = v(arm)
let arm_supply = v(vin)
set arm_from = 10u
set arm_to = 30u
.include ../../bench/measure/arm.ctl
.endc
.end
