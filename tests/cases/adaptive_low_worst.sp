adaptive factor with the larger tail for fb below ref
* 4 mV balanced, 18 mV above, 20 mV below, so B is 0.778 and 0.8
vtail tailnode 0 pwl(0 4m 10u 4m 10.1u 18m 20u 18m 20.1u 20m 30u 20m)
rtail tailnode 0 1k
.control
tran 10n 30u
let tail = v(tailnode)
set ad_balanced_from = 6u
set ad_balanced_to = 10u
set ad_high_from = 16u
set ad_high_to = 20u
set ad_low_from = 26u
set ad_low_to = 30u
.include ../../bench/measure/adaptive.ctl
if ad_b > -1
  echo "b_factor = $&ad_b"
end
.endc
.end
