arm that falls at the end instead of rising
* arm rises at 2 us and falls at 18.9 us
vvin vin 0 3
ven en 0 pwl(0 0 1u 0 1.01u 1.2 40u 1.2)
varm arm 0 pwl(0 0 2u 0 2.01u 3 18.9u 3 18.91u 0 40u 0)
rvin vin 0 1k
ren en 0 1k
rarm arm 0 1k
.control
tran 5n 40u
let arm_signal = v(arm)
let arm_supply = v(vin)
.include ../../bench/measure/arm_delay.ctl
.endc
.end
