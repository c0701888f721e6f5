bosun-rail adaptive tail factor
.include ../circuit/bosun_rail.sp
vsupply vin 0 {vdd}
von on_src 0 0
ron on_src on_n 1k
vrun run_src 0 0
rrun run_src run_n 1k
xbias vin 0 on_n pbias nbias ready bias
vref ref 0 {vref}
vfb fb_src 0 pwl(0 {vref} 10u {vref} 10.1u {vref+0.4} 20u {vref+0.4} 20.1u {vref-0.4} 30u {vref-0.4})
rfb fb_src fb 10k
xamp vin 0 ref fb out cc pbias nbias boost tail_sense run_n error_amp

* next stage as in the regulator
xbuffer vin 0 out gate pbias boost sense run_n gate_buffer
xpass vin gate vout sense pass_device
rload vout 0 12k
xcc cc vout cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xamp.tail) v(tail_sense)
tran 5n 30u
let tail = v(xamp.tail) - v(tail_sense)
set ad_balanced_from = 6u
set ad_balanced_to = 10u
set ad_high_from = 16u
set ad_high_to = 20u
set ad_low_from = 26u
set ad_low_to = 30u
.include measure/adaptive.ctl
.endc
.end
