* adaptive factor from the three tail levels
* Reads ad_balanced, ad_high and ad_low and leaves B, the larger of the two
* imbalances, in ad_b, or -1 with an error line when a level is not positive.

let ad_b = -1

* B from the geometric series, tail = balanced / (1 - B)
if (ad_balanced > 0) & (ad_high > 0) & (ad_low > 0)
  let ad_b_high = 1 - ad_balanced/ad_high
  let ad_b_low = 1 - ad_balanced/ad_low
  echo "fb above ref: B = $&ad_b_high, fb below ref: B = $&ad_b_low"
  let ad_b = max(ad_b_high, ad_b_low)
else
  echo "error: a tail current could not be measured"
end
