arm check without the arm vector
vvin vin 0 3
rvin vin 0 1k
.control
tran 5n 30u
let arm_supply = v(vin)
set arm_from = 10u
set arm_to = 30u
.include ../../bench/measure/arm.ctl
if arm_ok = 1
  echo "armed_figure = 1"
end
.endc
.end
