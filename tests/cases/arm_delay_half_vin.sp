arm that never reaches half of a 3.6 V input
* arm rises to 1.7 V only
vvin vin 0 3.6
ven en 0 pwl(0 0 1u 0 1.01u 1.2 40u 1.2)
varm arm 0 pwl(0 0 18.9u 0 18.91u 1.7 40u 1.7)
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
