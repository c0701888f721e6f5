bosun-rail input step
.param iload=100u ton=1u toff=1 tback=2 ripple=0 tripple=0
.include ../circuit/bosun_rail.sp
.include fixture.inc

* Step the input down 0.3 V in 100 ns and back, from vdd where vdd - 0.3 V is still within the
* 2.4 V input range, else from 2.7 V down to 2.4 V, so the dip always reaches the corner's vdd or below it.
.param vtop={max(vdd, 2.7)}
vstep vin_line vin pwl(0 {vtop-vdd} 50u {vtop-vdd} 50.1u {vtop-vdd-0.3} 60u {vtop-vdd-0.3} 60.1u {vtop-vdd} 70u {vtop-vdd})
xdut vin_line vout 0 vref en trim0 trim1 trim2 trim3 bosun_rail

* static load, brought in after the soft start
iload vout 0 pwl(0 0 20u 0 21u {iload})

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(vin_line) v(xdut.arm) @n.xdut.xslew.xpulldown.nsg13_hv_nmos[ids] @n.xdut.xslew.xpullup.nsg13_hv_pmos[ids]

* run with steps of at most 5 ns
* Steps held at 1 ns took 70,000 points, most of them in the start-up. At
* 5 ns the deviation moved by 0.43% at most and the boost charge by 0.02% at
* most, at each corner and load.
tran 1n 70u 0 5n

* check arm from 2 us before the first edge to the end
let arm_signal = v(xdut.arm)
let arm_supply = v(vin_line)
set arm_from = 48u
set arm_to = 70u
.include measure/arm.ctl

* give figures only while armed
if arm_ok = 1

  * edges at 50 and 60 us, each held 10 us
  set ls_edges = ( 50u 60u )
  set ls_hold = 10u
  .include measure/load_step.ctl

  * slew_boost output currents, each in its conducting direction
  let boost_down = @n.xdut.xslew.xpulldown.nsg13_hv_nmos[ids]
  let boost_up = @n.xdut.xslew.xpullup.nsg13_hv_pmos[ids]
  set bc_edges = ( 50u 60u )
  set bc_span = 2u
  set bc_idle = 1u
  .include measure/boost_charge.ctl
end
.endc
.end
