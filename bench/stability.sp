bosun-rail loop stability
.param iload=1m
.include ../circuit/bosun_rail.sp
.include bosun_rail_probed.sp
vsupply vin 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k
ven en_src 0 {vlogic}
ren en_src en 1k
vtrim trim_src 0 0
rtrim0 trim_src trim0 1k
rtrim1 trim_src trim1 1k
rtrim2 trim_src trim2 1k
rtrim3 trim_src trim3 1k
xcload vout 0 cap_cmim w=258.2u l=258.2u
xdut vin vout 0 vref en trim0 trim1 trim2 trim3 fb_amp gate_pass fb gate bosun_rail_probed
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.2)

* probes at both cuts, x on the driving side
vprobe_fb fb_amp fb dc 0 ac 0
iprobe_fb 0 fb dc 0 ac 0
vprobe_gate gate_pass gate dc 0 ac 0
iprobe_gate 0 gate dc 0 ac 0
.nodeset v(vout)=1.2 v(fb)=0.6 v(fb_amp)=0.6 v(xdut.ref_soft)={vref} v(xdut.xenable.soft_mid)={vref} v(xdut.xenable.switch_x)={vref} v(gate)={vdd-0.6-0.3*(iload>1m)}

.control
set num_threads=1
option method=gear

* take the operating point from a 100 us start-up
* Plain op and its stepping can settle the enable logic and the soft-start
* switch in a state that does not regulate, so the transient op is used alone.
optran 0 0 0 100n 100u 0
op
let vout_dc = v(vout)
echo "vout_dc_v = $&vout_dc"
set vout_dc = "$&vout_dc"

* cut at fb
set lm_vprobe = vprobe_fb
set lm_iprobe = iprobe_fb
set lm_x = fb
set lm_y = fb_amp
set lm_name = fb
.include measure/loop_margin.ctl
set fb_margin = $lm_result
set fb_crossover = $lm_result_freq
set fb_dc_db = $lm_result_dc

* cut at the gate
set lm_vprobe = vprobe_gate
set lm_iprobe = iprobe_gate
set lm_x = gate
set lm_y = gate_pass
set lm_name = gate
.include measure/loop_margin.ctl
set gate_margin = $lm_result
set gate_crossover = $lm_result_freq

* report the smaller margin
.include measure/margin_report.ctl
.endc
.end
