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

* amplifier on the bias block, loaded by its next stage as in the regulator
xamp vin 0 ref fb out cc pbias nbias boost tail_sense run_n error_amp
xbuffer vin 0 out gate pbias boost sense run_n gate_buffer
xpass vin gate vout sense pass_device
rload vout 0 12k
xcc cc vout cap_cmim w=25.8u l=25.8u

* a second amplifier on half of the bias current
* At full imbalance the tail settles at I0 / (1 - B), 10 uA for B = 0.8. As
* B nears 1 the tail runs up until the feed devices leave saturation, 14 to
* 20 uA at typical, and the series then reads that tail, not B. On half of I0
* the tail of B = 0.8 stays near 5 uA, while a B of 1 still runs up to the
* same saturated tail, so it reads above 0.9. The bench's own unit diodes,
* the bias block's unit sizes at 0.5 uA, set the half bias; the next stage
* keeps the bias block's current.
iq_p pbias_h 0 0.5u
xunit_p pbias_h pbias_h vin vin sg13_hv_pmos w=2u l=2u ng=1
iq_n vin nbias_h 0.5u
xunit_n nbias_h nbias_h 0 0 sg13_hv_nmos w=1u l=2u ng=1
xamp_h vin 0 ref fb out_h cc_h pbias_h nbias_h boost_h tail_sense_h run_n error_amp
xbuffer_h vin 0 out_h gate_h pbias boost_h sense_h run_n gate_buffer
xpass_h vin gate_h vout_h sense_h pass_device
rload_h vout_h 0 12k
xcc_h cc_h vout_h cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xamp.tail) v(tail_sense) v(xamp_h.tail) v(tail_sense_h)
tran 5n 30u
set ad_balanced_from = 6u
set ad_balanced_to = 10u
set ad_high_from = 16u
set ad_high_to = 20u
set ad_low_from = 26u
set ad_low_to = 30u

* B is the larger of the two readings
let tail = v(xamp.tail) - v(tail_sense)
.include measure/adaptive.ctl
let b_full = ad_b
if b_full > -1
  echo "b_full_bias = $&b_full"
end
let tail = v(xamp_h.tail) - v(tail_sense_h)
.include measure/adaptive.ctl
let b_half = ad_b
if b_half > -1
  echo "b_half_bias = $&b_half"
end
if (b_full > -1) & (b_half > -1)
  let b_factor = max(b_full, b_half)
  echo "b_factor = $&b_factor"
end
.endc
.end
