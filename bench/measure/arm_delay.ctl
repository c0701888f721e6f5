* time from the enable edge to arm

let ad_en = -1
let ad_arm = -1
let ad_final = -1e30
let ad_end = time[length(time) - 1]
let ad_margin = arm_signal - 0.5*arm_supply

* find en at 0.5 V, then the last rise of arm through half of vin
* Take the last rise, so that a glitch after en does not count as armed.
meas tran ad_en when v(en)=0.5 rise=1
if ad_en > 0
  meas tran ad_arm when ad_margin=0 rise=last from=$&ad_en to=$&ad_end
end
let ad_final = ad_margin[length(ad_margin) - 1]

* require arm to be high still at the end of the run
if (ad_en > 0) & (ad_arm > ad_en) & (ad_final > 0)
  let arm_us = 1e6*(ad_arm - ad_en)
  echo "arm_us = $&arm_us"
else
  echo "error: arm did not rise after the enable edge and stay high"
end
