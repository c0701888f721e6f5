bosun-rail restart after a disable at full load
.param ton=1u toff=30u tback=40u ripple=0 tripple=0
.include ../circuit/bosun_rail.sp
.include fixture.inc
xdut vin vout 0 vref en trim0 trim1 trim2 trim3 bosun_rail
rload vout 0 120

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(en) v(xdut.xamp.tail) v(xdut.tail_sense)
tran 2n 80u
let tail = v(xdut.xamp.tail) - v(xdut.tail_sense)
set st_from = 39u
set st_peak_from = 39u
set st_to = 80u
.include measure/startup.ctl

* highest output while the regulator is switched off at full load
let sd_peak = -1
meas tran sd_peak max v(vout) from=29u to=39u
if sd_peak > 0
  let disable_peak_v = sd_peak
  echo "disable_peak_v = $&disable_peak_v"
else
  echo "error: the disable window could not be measured"
end
.endc
.end
