arm rising after the window opens
* arm rises at 12 us, window from 10 us
vvin vin 0 3
varm arm 0 pwl(0 0 12u 0 12.01u 3 30u 3)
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
