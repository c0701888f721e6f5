arm above 1.5 V but below half of a 3.6 V input
* arm sits at 1.7 V from 5 us, which is low for vin 3.6 V
vvin vin 0 3.6
varm arm 0 pwl(0 0 5u 0 5.01u 1.7 30u 1.7)
rvin vin 0 1k
rarm arm 0 1k
.control
tran 5n 30u
let arm_signal = v(arm)
let arm_supply = v(vin)
set arm_from = 10u
set arm_to = 30u
.include ../../bench/measure/arm.ctl
if arm_ok = 1
  echo "armed_figure = 1"
end
.endc
.end
