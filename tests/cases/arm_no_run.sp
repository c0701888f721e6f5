arm check after a transient that did not run
* the analysis is missing, so there is no time vector and no arm level
vvin vin 0 3
varm arm 0 3
rvin vin 0 1k
rarm arm 0 1k
.control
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
