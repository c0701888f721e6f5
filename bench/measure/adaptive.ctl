* adaptive factor from the tail at balance and at full imbalance
* Reads the vector tail and leaves B, the larger of the two imbalances, in
* ad_b, or -1 with an error line when a tail level is missing or not positive.

let ad_balanced = -1
let ad_high = -1
let ad_low = -1
meas tran ad_balanced avg tail from=$ad_balanced_from to=$ad_balanced_to
meas tran ad_high avg tail from=$ad_high_from to=$ad_high_to
meas tran ad_low avg tail from=$ad_low_from to=$ad_low_to

.include adaptive_factor.ctl
