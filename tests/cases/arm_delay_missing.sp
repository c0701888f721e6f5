time to arm without the arm vector
vvin vin 0 3
ven en 0 pwl(0 0 1u 0 1.01u 1.2 40u 1.2)
rvin vin 0 1k
ren en 0 1k
.control
tran 5n 40u
let arm_supply = v(vin)
.include ../../bench/measure/arm_delay.ctl
.endc
.end
