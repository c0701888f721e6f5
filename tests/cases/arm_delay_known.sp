time from en to arm of a known pair of edges
* en crosses 0.5 V at 1.004167 us, arm crosses half of the 3 V input at 18.905 us
vvin vin 0 3
ven en 0 pwl(0 0 1u 0 1.01u 1.2 40u 1.2)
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
