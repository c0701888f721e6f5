* peak-to-peak output late in each hold

let rg_ok = 1
let rg_worst = -1
let rg_end = time[length(time) - 1]
foreach rg_edge $rg_edges
  let rg_from = $rg_edge + $rg_after
  let rg_to = $rg_edge + $rg_hold

  * extremes from the end of the settling allowance to the end of the hold
  let rg_high = -1e30
  let rg_low = 1e30
  meas tran rg_high max v(vout) from=$&rg_from to=$&rg_to
  meas tran rg_low min v(vout) from=$&rg_from to=$&rg_to
  * A window past the end of the run is refused, because meas would cut it short silently.
  if (rg_high < -1e29) | (rg_low > 1e29) | (rg_to > rg_end + 1p)
    let rg_ok = 0
  else
    let rg_span = 1000*(rg_high - rg_low)
    echo "edge at $rg_edge: $&rg_span mV peak-to-peak"
    if rg_span > rg_worst
      let rg_worst = rg_span
    end
  end
end

* print only when every hold was measured
if (rg_ok = 1) & (rg_worst >= 0)
  let ripple_mv = rg_worst
  echo "ripple_mv = $&ripple_mv"
else
  echo "error: a ringing window could not be measured"
end
