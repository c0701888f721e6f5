adaptive factor with a dead tail
* the tail stays at 0 V, so no B can be read and no b_factor is printed
vtail tailnode 0 0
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
