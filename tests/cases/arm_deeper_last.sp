arm with the deeper dip last
* vin 3 V, dips to 2.6 V at 12 us and to 2.2 V at 20 us
vvin vin 0 3
varm arm 0 pwl(0 0 5u 0 5.01u 3 12u 3 12.01u 2.6 12.5u 2.6 12.51u 3 20u 3 20.01u 2.2 20.5u 2.2 20.51u 3 30u 3)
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
