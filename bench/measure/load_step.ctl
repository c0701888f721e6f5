* deviation and settling after each load edge

let ls_ok = 1
let ls_worst_dev = -1
let ls_worst_settle = -1
let ls_index = 0
foreach ls_edge $ls_edges
  let ls_index = ls_index + 1
  let ls_start = $ls_edge
  let ls_stop = $ls_edge + $ls_hold
  let ls_pre_from = $ls_edge - 2u
  let ls_final_from = ls_stop - 1u

  * reference levels before the edge and at the end of its hold
  let ls_pre = -1e30
  let ls_final = -1e30
  let ls_high = -1e30
  let ls_low = 1e30
  meas tran ls_pre avg v(vout) from=$&ls_pre_from to=$&ls_start
  meas tran ls_final avg v(vout) from=$&ls_final_from to=$&ls_stop
  meas tran ls_high max v(vout) from=$&ls_start to=$&ls_stop
  meas tran ls_low min v(vout) from=$&ls_start to=$&ls_stop
  if (ls_pre < -1e29) | (ls_final < -1e29) | (ls_high < -1e29) | (ls_low > 1e29)
    let ls_ok = 0
  else
    let ls_dev = 1000*max(ls_high - ls_pre, ls_pre - ls_low)
    echo "edge at $ls_edge: deviation $&ls_dev mV"

    * name each edge's figure where the caller lists names
    * An index inside brackets must be a name without underscores.
    if $?ls_edge_names
      let edgeindex = ls_index
      set ls_name = $ls_edge_names[$&edgeindex]
      echo "$ls_name = $&ls_dev"
    end

    * last exit from the 1% band around the final level
    let ls_band_high = ls_final*1.01
    let ls_band_low = ls_final*0.99
    let ls_exit = ls_start
    if ls_high > ls_band_high
      let ls_cross = -1
      meas tran ls_cross when v(vout)=$&ls_band_high from=$&ls_start to=$&ls_stop cross=last
      if ls_cross < 0
        let ls_ok = 0
      end
      let ls_exit = max(ls_exit, ls_cross)
    end
    if ls_low < ls_band_low
      let ls_cross = -1
      meas tran ls_cross when v(vout)=$&ls_band_low from=$&ls_start to=$&ls_stop cross=last
      if ls_cross < 0
        let ls_ok = 0
      end
      let ls_exit = max(ls_exit, ls_cross)
    end
    let ls_settle = 1e6*(ls_exit - ls_start)
    echo "edge at $ls_edge: settling $&ls_settle us"
    if ls_dev > ls_worst_dev
      let ls_worst_dev = ls_dev
    end
    if ls_settle > ls_worst_settle
      let ls_worst_settle = ls_settle
    end
  end
end

* print only when every edge was measured
if (ls_ok = 1) & (ls_worst_dev >= 0)
  let deviation_mv = ls_worst_dev
  let settling_us = ls_worst_settle
  echo "deviation_mv = $&deviation_mv"
  echo "settling_us = $&settling_us"
else
  echo "error: a load-step measurement failed"
end
