slew boost block
.param inject=0

* supply, bias and run
vsupply vin 0 {vdd}
von on_source 0 0
ron on_source on_n 1k
xbias vin 0 on_n pbias nbias ready bias
vrun run_source 0 pwl(0 0 40u 0 40.01u {vdd})
rrun run_source run_n 1k

* block supply through its own meter
vmeter vin boost_vin 0

* output falling as at the start of the 0.1 to 10 mA edge with no response,
* 0.5 mV/ns^2 times t^2 (S t^2 / 2 CL) from 20 us, back at 30 us
vvout vout_source 0 pwl(0 1.2 20u 1.2 20.002u 1.198 20.004u 1.192 20.006u 1.182 20.008u 1.168
+ 20.010u 1.150 20.012u 1.128 20.014u 1.102 20.016u 1.072 20.018u 1.038 20.020u 1.0 30u 1.0 30.05u 1.2)
rvout vout_source vout 10

* amplifier output level through a high source impedance, with Cff and the follower's input
vout_level out_source 0 {vdd-1.17}
rout out_source out 100k
xcff out vin cap_cmim w=25.8u l=25.8u
xcout out 0 cap_cmim w=28.3u l=28.3u
vgate_level gate_source 0 {vdd-0.55}
rgate gate_source gate 100k

* sense diode of the gate buffer at 0.1 mA of load
isense vin sense 0.5u
xsensed sense sense 0 0 sg13_hv_nmos w=10u l=1u ng=2

* bench current out of down_in or into up_in, zero unless asked for
iinject_down xslew.down_in 0 {max(inject, 0)}
iinject_up 0 xslew.up_in {max(-inject, 0)}

xslew boost_vin 0 vout out gate sense pbias nbias run_n slew_boost

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(out) i(vmeter) i(vout_level) @n.xslew.xpulldown.nsg13_hv_nmos[ids] @n.xslew.xpullup.nsg13_hv_pmos[ids]
tran 2n 60u 0 5n

* idle current into out and the block's own supply current
let sb_idle_out = -1e30
let sb_idle_supply = -1e30
meas tran sb_idle_out avg i(vout_level) from=15u to=20u
meas tran sb_idle_supply avg i(vmeter) from=15u to=20u
if (sb_idle_out > -1e29) & (sb_idle_supply > -1e29)
  let idle_out_na = 1e9*abs(sb_idle_out)
  let idle_ua = 1e6*sb_idle_supply
  let idle_out_signed_na = 1e9*sb_idle_out
  echo "idle_out_na = $&idle_out_na"
  echo "idle_out_signed_na = $&idle_out_signed_na"
  echo "idle_ua = $&idle_ua"
else
  echo "error: the idle currents could not be averaged"
end

* delay from the edge's start to the first 1 uA of pull-down
let sb_on = -1
meas tran sb_on when @n.xslew.xpulldown.nsg13_hv_nmos[ids]=1u rise=1 from=20u to=21u
if sb_on > 0
  let t_on_ns = 1e9*(sb_on - 20u)
  echo "t_on_ns = $&t_on_ns"
else
  echo "error: the pull-down did not reach 1 uA within 1 us of the edge"
end

* current into out while run_n is high
let sb_off_out = -1e30
meas tran sb_off_out avg i(vout_level) from=55u to=60u
if sb_off_out > -1e29
  let off_out_na = 1e9*abs(sb_off_out)
  echo "off_out_na = $&off_out_na"
else
  echo "error: the current into out while off could not be averaged"
end
.endc
.end
