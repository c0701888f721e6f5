time to arm without an enable edge
* en stays low
vvin vin 0 3
ven en 0 0
varm arm 0 pwl(0 0 18.9u 0 18.91u 3 40u 3)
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
