time from en to arm after a glitch and a falling edge
* arm glitches high before en, is high from 2 to 5 us and falls, then rises through 1.5 V at 18.905 us
vvin vin 0 3
ven en 0 pwl(0 0 1u 0 1.01u 1.2 40u 1.2)
varm arm 0 pwl(0 0 0.5u 0 0.51u 3 0.6u 3 0.61u 0 2u 0 2.01u 3 5u 3 5.01u 0 18.9u 0 18.91u 3 40u 3)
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
