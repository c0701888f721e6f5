arm high over the window with one dip
* vin 3 V, arm rises at 5 us and dips to 2.2 V at 20 us, window 10 to 30 us
vvin vin 0 3
varm arm 0 pwl(0 0 5u 0 5.01u 3 20u 3 20.01u 2.2 20.5u 2.2 20.51u 3 30u 3)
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
