arm falling below half of vin inside the window
* as arm_known, but the dip at 20 us reaches 1.4 V
vvin vin 0 3
varm arm 0 pwl(0 0 5u 0 5.01u 3 20u 3 20.01u 1.4 20.5u 1.4 20.51u 3 30u 3)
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
