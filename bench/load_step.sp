bosun-rail load step
.param ton=1u toff=1 tback=2 ripple=0 tripple=0
.include ../circuit/bosun_rail.sp
.include fixture.inc
xdut vin vout 0 vref en trim0 trim1 trim2 trim3 bosun_rail
iload vout 0 pwl(0 0 20u 0 20.1u 100u 50u 100u 50.1u 10m 60u 10m 60.1u 100u 70u 100u)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(vin) v(xdut.arm) v(xdut.gate) @n.xdut.xpass.xmain.nsg13_hv_pmos[ids] @n.xdut.xbuffer.xtrackup.nsg13_hv_pmos[ids] @n.xdut.xbuffer.xfixed.nsg13_hv_pmos[ids]
tran 1n 70u

* check arm from 2 us before the first edge to the end
let arm_signal = v(xdut.arm)
let arm_supply = v(vin)
set arm_from = 48u
set arm_to = 70u
.include measure/arm.ctl

* give figures only while armed
if arm_ok = 1

  * edges at 50 and 60 us, each held 10 us
  set ls_edges = ( 50u 60u )
  set ls_hold = 10u
  set ls_edge_names = ( fall_deviation_mv rise_deviation_mv )
  .include measure/load_step.ctl

  * pass current 20 ns into the falling edge
  let ls_pass = -1
  meas tran ls_pass find @n.xdut.xpass.xmain.nsg13_hv_pmos[ids] at=50.02u
  if ls_pass > 0
    let pass_20ns_ma = 1000*ls_pass
    echo "pass_20ns_ma = $&pass_20ns_ma"
  else
    echo "error: the pass current could not be read"
  end

  * gate slew at the start of the release
  let ls_gate_a = -1
  let ls_gate_b = -1
  meas tran ls_gate_a find v(xdut.gate) at=60u
  meas tran ls_gate_b find v(xdut.gate) at=60.1u
  if (ls_gate_a > 0) & (ls_gate_b > 0)
    let release_gate_rise_mv = 1000*(ls_gate_b - ls_gate_a)
    echo "release_gate_rise_mv = $&release_gate_rise_mv"
  else
    echo "error: the gate slew could not be read"
  end

  * gate pull-up current just before the release
  let ls_track_up = -1
  let ls_fixed_up = -1
  meas tran ls_track_up find @n.xdut.xbuffer.xtrackup.nsg13_hv_pmos[ids] at=59.9u
  meas tran ls_fixed_up find @n.xdut.xbuffer.xfixed.nsg13_hv_pmos[ids] at=59.9u
  if (ls_track_up > 0) & (ls_fixed_up > 0)
    let release_pullup_ua = 1e6*(ls_track_up + ls_fixed_up)
    echo "release_pullup_ua = $&release_pullup_ua"
  else
    echo "error: the gate pull-up current could not be read"
  end
end

wrdata load_step_wave.txt v(vout)
.endc
.end
