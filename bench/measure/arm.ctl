* slew_boost armed over the judged window

let arm_ok = 0
let arm_low = 1e30
let arm_margin_low = 1e30
let arm_end = 0
let arm_end = time[length(time) - 1]
let arm_margin = arm_signal - 0.5*arm_supply

* find the lowest arm level and its margin over half of vin
meas tran arm_low min arm_signal from=$arm_from to=$arm_to
meas tran arm_margin_low min arm_margin from=$arm_from to=$arm_to

* Test for success, since ngspice takes a condition that it cannot evaluate
* as false. A window past the end of the run is refused, because meas
* would cut it short silently.
if (arm_low < 1e29) & (arm_margin_low < 1e29) & ($arm_to <= arm_end + 1p)
  if arm_margin_low >= 0
    let arm_ok = 1
    let arm_low_v = arm_low
    echo "arm_low_v = $&arm_low_v"
  else
    echo "error: arm falls to $&arm_low V between $arm_from s and $arm_to s, below half of vin, so slew_boost was not armed and no figures are given"
  end
else
  echo "error: the arm level could not be read from $arm_from s to $arm_to s"
end
