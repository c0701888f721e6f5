* smaller margin of the two cuts

let mr_fb = $fb_margin
let mr_gate = $gate_margin
let mr_vout = $vout_dc
echo "vout_dc_v = $&mr_vout"

* print each cut that gave a margin
if mr_fb > -1e8
  echo "fb_margin_deg = $fb_margin"
  echo "fb_crossover_hz = $fb_crossover"
end
if mr_gate > -1e8
  echo "gate_margin_deg = $gate_margin"
  echo "gate_crossover_hz = $gate_crossover"
end

* the row's figure needs both cuts at a regulating point
if (mr_fb > -1e8) & (mr_gate > -1e8) & (mr_vout > 1.1) & (mr_vout < 1.3)
  let phase_margin_deg = min(mr_fb, mr_gate)
  echo "loop_gain_dc_db = $fb_dc_db"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "error: no margin from both cuts with vout between 1.1 and 1.3 V"
end
