bosun-rail loop stability with slew boost conducting
.param iload=1m half=1
.include ../circuit/bosun_rail.sp
.include bosun_rail_probed.sp
.include stability_fixture.sp

* hold one half at 5 uA of output current
* A bench current of 5 uA at out stands in for the half's output, and a slow
* bench integrator sets the current at the half's input until the half
* returns exactly that much, which is when fb sits on vref. By estimate the
* integrator settles in about 10 us. Both wait for the start-up, which
* reaches 90% by 15.6 us at the slowest corner (startup row): the integrator
* runs from 24 us (clock at 0.25 V) and the bench current rises from 29 to
* 39 us (clock 0.3 to 0.4 V). An integrator running from the start wound up
* on the start-up's low fb (0.23 V, 5 us in, at fast_hot and 0.3 mA), and a
* bench current at out before the half conducts took vout to 1.31 V 8 us in
* (fast_hot, pull-up half, 0.3 mA); both runs stopped with timestep too
* small. The bench clock stops the integrator before the operating point is
* taken, so it holds its value and is no part of the AC loop at either cut.
* Half 1 is the pull-down, half 2 the pull-up.
.param held=5u
* bench clock: 1 pF charged from 10 V through 939.6 MOhm (10.6 nA at 0 V,
* 9.6 nA at 1 V), so it rises nearly linearly from 0 V to 1 V in 99 us, and
* is clamped there. The resistor is its DC path: with a current source
* alone the first matrix of the transient op was singular at clk, and at
* fast_hot and 0.3 mA the run stopped at NaN.
vclksrc clk_src 0 10
rclk clk_src clk 939.6e6
cclk clk 0 1p
bclamp clk 0 i=1e-3*max(v(clk) - 1, 0)
bhold_down 0 xdut.out i={held*(half == 1)}*min(max((v(clk) - 0.3)/0.1, 0), 1)
bhold_up xdut.out 0 i={held*(half == 2)}*min(max((v(clk) - 0.3)/0.1, 0), 1)
bservo 0 servo i=4e-6*min(max((v(clk) - 0.25)/0.005, 0), 1)*min(max((1 - v(clk))/0.005, 0), 1)*(v(fb) - v(vref))*((half == 2) - (half == 1))
cservo servo 0 4p
rservo servo 0 1e12
binject_down xdut.xslew.down_in 0 i=1e-6*max(v(servo), 0)*(half == 1)
binject_up 0 xdut.xslew.up_in i=1e-6*max(v(servo), 0)*(half == 2)

* damping of the held half's input while the operating point is found
* The transient that settles the operating point would otherwise ring with a
* conducting half's fast path for as long as it runs, which takes minutes.
* A 1 kOhm and 20 pF shunt on each input takes most of Cd's current above
* 8 MHz during that transient. The bench clock (clk above) rises from 0 V
* to 1 V in 99 us and is clamped there. The shunt's
* conductance, like the integrator's, is full below 0.995 V and falls to zero
* at 1 V, so the last microsecond of the 100 us transient runs without it. In
* DC the clock sits above 1 V, so the shunt carries no current and has no
* slope at the operating point: it changes neither the operating point nor
* the AC loop.
bdamp_down xdut.xslew.down_in damp_down i=1e-3*min(max((1 - v(clk))/0.005, 0), 1)*(v(xdut.xslew.down_in) - v(damp_down))
cdamp_down damp_down 0 20p
rdamp_down damp_down 0 1e15
bdamp_up xdut.xslew.up_in damp_up i=1e-3*min(max((1 - v(clk))/0.005, 0), 1)*(v(xdut.xslew.up_in) - v(damp_up))
cdamp_up damp_up 0 20p
rdamp_up damp_up 0 1e15

.control
set num_threads=1
option method=gear
* 100 us for the integrator to settle after the start-up
set st_settle = 100u
* 50 ns steps
* With 100 ns steps the start-up at fast_hot and 10 mA stopped with timestep
* too small about 10 us in, with the damping shunts on. With 50 ns steps the
* 30 margins stayed within 0.06 degrees of those with 20 ns steps.
set st_step = 50n
.include measure/stability_op.ctl
.include measure/stability_cuts.ctl

* the damping shunts and the integrator must be off at every operating point
foreach op_plot op1 op2 op3 op4
  setplot $op_plot
  if v(clk) < 1
    echo "error: the bench clock is below 1 V at the operating point of $op_plot, so the damping shunts and the integrator are still on"
  end
end

* report the conducting half's output current
* The devices keep the operating point of the last AC analysis, plot op4.
let sb_down_ua = 1e6*@n.xdut.xslew.xpulldown.nsg13_hv_nmos[ids]
let sb_up_ua = 1e6*@n.xdut.xslew.xpullup.nsg13_hv_pmos[ids]
echo "pulldown_ua = $&sb_down_ua"
echo "pullup_ua = $&sb_up_ua"
let sb_inject_ua = v(servo)
echo "inject_ua = $&sb_inject_ua"
.endc
.end
