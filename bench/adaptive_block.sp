error amplifier adaptive tail factor, amplifier alone
.include ../circuit/gate_buffer.sp
.include ../circuit/pass_device.sp
vsupply vin 0 {vdd}
vrun run_src 0 0
rrun run_src run_n 1k
vref ref 0 {vref}
vfb fb_src ref 0
rfb fb_src fb 10k

* bias units from the bench
* One unit diode a side at the bias block's 1 uA, and a second set at 0.5 uA
* for the half-bias reading, which tells B = 1 from a saturated tail.
iq_p pbias 0 1u
xunit_p pbias pbias vin vin sg13_hv_pmos w=2u l=2u ng=1
iq_n vin nbias 1u
xunit_n nbias nbias 0 0 sg13_hv_nmos w=1u l=2u ng=1
iq_p_h pbias_h 0 0.5u
xunit_p_h pbias_h pbias_h vin vin sg13_hv_pmos w=2u l=2u ng=1
iq_n_h vin nbias_h 0.5u
xunit_n_h nbias_h nbias_h 0 0 sg13_hv_nmos w=1u l=2u ng=1

* amplifier at full bias with its next stage
xamp vin 0 ref fb out cc pbias nbias boost tail_sense run_n error_amp
xbuffer vin 0 out gate pbias boost sense run_n gate_buffer
xpass vin gate vout sense pass_device
rload vout 0 12k
xcc cc vout cap_cmim w=34.6u l=34.6u

* amplifier at half bias with its next stage
xamp_h vin 0 ref fb out_h cc_h pbias_h nbias_h boost_h tail_sense_h run_n error_amp
xbuffer_h vin 0 out_h gate_h pbias boost_h sense_h run_n gate_buffer
xpass_h vin gate_h vout_h sense_h pass_device
rload_h vout_h 0 12k
xcc_h cc_h vout_h cap_cmim w=34.6u l=34.6u

.control
set num_threads=1
option reltol=1e-4

* tail drop at fb = ref - 0.4, ref and ref + 0.4
save v(xamp.tail) v(tail_sense) v(xamp_h.tail) v(tail_sense_h)
dc vfb -0.4 0.4 0.4

* B is the larger of the two readings
* The sweep's points are fb below ref, balanced and fb above ref.
let tail = v(xamp.tail) - v(tail_sense)
let ad_low = tail[0]
let ad_balanced = tail[1]
let ad_high = tail[2]
.include measure/adaptive_factor.ctl
let b_full = ad_b
if b_full > -1
  echo "b_full_bias = $&b_full"
end
let tail = v(xamp_h.tail) - v(tail_sense_h)
let ad_low = tail[0]
let ad_balanced = tail[1]
let ad_high = tail[2]
.include measure/adaptive_factor.ctl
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
