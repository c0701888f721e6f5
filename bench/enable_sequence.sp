enable sequence

.csparam vdd_level={vdd}
.csparam vlogic_level={vlogic}
.csparam vref_level={vref}

* supply and reference
vvin vin 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10k

* en at 2 us, ready 2 us later in place of the bias
ven en_source 0 pulse(0 {vlogic} 2u 10n 10n 1m 2m)
ren en_source en 1k
vready ready_source 0 pulse(0 {vdd} 4u 10n 10n 1m 2m)
rready ready_source ready 1k

xdut vin 0 en vref ready ref_soft on_n run_n arm enable

* next-stage loads
con on_n 0 4f
xbias_gate vin on_n vin vin sg13_hv_pmos w=4u l=0.45u ng=1
crun run_n 0 100f
csoft ref_soft 0 50f
carm arm 0 20f

.save v(en) v(run_n) v(ref_soft) v(arm) vvin#branch

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10n 60u 0 20n

let vin_current = -vvin#branch
let half_vdd = vdd_level / 2
let half_vlogic = vlogic_level / 2
let soft_63 = 0.632 * vref_level
let soft_90 = 0.9 * vref_level

* Preset each result so that a failed meas shows as a negative value.
let t_en = -1
let t_run = -1
let t_63 = -1
let t_90 = -1
let t_arm = -1
let ref_at_arm = -1
let hold = -1
let iq_on = -1
let iq_off = -1

meas tran t_en when v(en)=$&half_vlogic rise=1
meas tran t_run when v(run_n)=$&half_vdd fall=1
meas tran t_63 when v(ref_soft)=$&soft_63 rise=1
meas tran t_90 when v(ref_soft)=$&soft_90 rise=1
meas tran t_arm when v(arm)=$&half_vdd rise=1
meas tran ref_at_arm find v(ref_soft) when v(arm)=$&half_vdd rise=1
meas tran hold max v(ref_soft) from=0 to=$&t_run
meas tran iq_on avg vin_current from=56u to=60u
meas tran iq_off avg vin_current from=0.5u to=1.9u

let failed = 0
if t_en < 0 | t_run < t_en | t_63 < t_run | t_90 < t_en
  let failed = 1
end
if hold < -0.1 | iq_on < 0 | iq_off < -1u
  let failed = 1
end
if t_arm < t_run | ref_at_arm < 0
  let failed = 1
end

* Compare with the source value, so that leakage through the 10 kOhm counts too.
let last = length(v(ref_soft)) - 1
let tau_us = (t_63 - t_run) * 1e6
let t90_us = (t_90 - t_en) * 1e6
let ref_error_mv = (v(ref_soft)[last] - vref_level) * 1e3
let hold_mv = hold * 1e3
let iq_on_ua = iq_on * 1e6
let iq_off_na = iq_off * 1e9

if failed
  echo "error: a measurement failed"
else
  echo "tau_us = $&tau_us"
  echo "t90_us = $&t90_us"
  echo "ref_error_mv = $&ref_error_mv"
  echo "hold_mv = $&hold_mv"
  let arm_us = (t_arm - t_en)*1e6
  let arm_ref_pct = 100*(vref_level - ref_at_arm)/vref_level
  echo "arm_us = $&arm_us"
  echo "arm_ref_pct = $&arm_ref_pct"
  echo "iq_on_ua = $&iq_on_ua"
  echo "iq_off_na = $&iq_off_na"
end
.endc
.end
