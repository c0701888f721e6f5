* charge that slew_boost moves at out after each edge

let bc_ok = 1
let bc_count = 0
let bc_worst = -1e30
let bc_worst_up = -1e30
let bc_worst_down = -1e30
let bc_end = 0
let bc_end = time[length(time) - 1]
foreach bc_edge $bc_edges
  let bc_idle_from = $bc_edge - $bc_idle
  let bc_from = $bc_edge
  let bc_to = $bc_edge + $bc_span

  * idle currents just before the edge
  let bc_up_idle = -1e30
  let bc_down_idle = -1e30
  meas tran bc_up_idle avg boost_up from=$&bc_idle_from to=$&bc_from
  meas tran bc_down_idle avg boost_down from=$&bc_idle_from to=$&bc_from

  * charge over the window, less the idle current's share
  let bc_up = -1e30
  let bc_down = -1e30
  meas tran bc_up integ boost_up from=$&bc_from to=$&bc_to
  meas tran bc_down integ boost_down from=$&bc_from to=$&bc_to
  * Test for success, since ngspice takes a condition that it cannot
  * evaluate as false. A window past the end of the run is refused, because
  * meas would cut it short silently.
  if (bc_up_idle > -1e29) & (bc_down_idle > -1e29) & (bc_up > -1e29) & (bc_down > -1e29) & (bc_to <= bc_end + 1p)
    let bc_up_pc = 1e12*(bc_up - bc_up_idle*$bc_span)
    let bc_down_pc = 1e12*(bc_down - bc_down_idle*$bc_span)
    let bc_total_pc = bc_up_pc + bc_down_pc
    echo "edge at $bc_edge: pull-up $&bc_up_pc pC, pull-down $&bc_down_pc pC"
    let bc_worst = max(bc_worst, bc_total_pc)
    let bc_worst_up = max(bc_worst_up, bc_up_pc)
    let bc_worst_down = max(bc_worst_down, bc_down_pc)
    let bc_count = bc_count + 1
  else
    let bc_ok = 0
  end
end

* print only when every edge was measured
if (bc_ok = 1) & (bc_count > 0)
  let boost_charge_pc = bc_worst
  let boost_up_pc = bc_worst_up
  let boost_down_pc = bc_worst_down
  echo "boost_charge_pc = $&boost_charge_pc"
  echo "boost_up_pc = $&boost_up_pc"
  echo "boost_down_pc = $&boost_down_pc"
else
  echo "error: the slew_boost charge could not be measured"
end
