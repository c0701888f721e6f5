* loop margins at the fb and gate cuts of the stability fixture, smaller reported
* cut at fb
set lm_vprobe = vprobe_fb
set lm_iprobe = iprobe_fb
set lm_x = fb
set lm_y = fb_amp
set lm_name = fb
.include loop_margin.ctl
set fb_margin = $lm_result
set fb_crossover = $lm_result_freq
set fb_dc_db = $lm_result_dc

* cut at the gate
set lm_vprobe = vprobe_gate
set lm_iprobe = iprobe_gate
set lm_x = gate
set lm_y = gate_pass
set lm_name = gate
.include loop_margin.ctl
set gate_margin = $lm_result
set gate_crossover = $lm_result_freq

* report the smaller margin
.include margin_report.ctl
