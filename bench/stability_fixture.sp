* loop-stability fixture shared by the stability benches
* The regulator with its probed cuts, the supplies, the 100 pF load
* capacitor and a resistive-like load of iload, and the probes at both cuts
* (x on the driving side). The including deck includes the regulator and
* its probed top, and sets iload.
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

