# bosun-rail

bosun-rail is a capacitor-less 1.2 V low-dropout regulator for IHP SG13G2, delivered as a hard macro for a wearable health-patch chip. It runs from 2.4 to 3.6 V between -20 and 85 C and feeds up to 10 mA into a rail that carries a 100 pF cap_cmim. The error amplifier is a PMOS source-coupled pair with adaptive biasing: current-subtraction mirrors return 0.8 of the difference of the pair's currents to its tail, so the slew current grows with the error while the quiescent tail stays near 2 uA. A PMOS source follower drives the gate of a 3 mm sg13_hv PMOS pass device, and an rhigh divider with a 4-bit trim closes the loop. The error amplifier and its mirrors are drawn in Magic from the kit's device generators (`doc/layout.rst`), and every testbench simulates its extracted netlist.

```
 en ──► enable ──on_n──► bias ──pbias, nbias──► (all blocks)
 vref ─►  │  ◄──ready──┘
          ├──run_n──► error_amp, gate_buffer, slew_boost (hold out and gate at vin)
          └──ref_soft──► error_amp ──out──► gate_buffer ──gate──► pass_device ──► vout
                            ▲  ▲ cc  │boost ▲    ▲ sense ◄──────────┘│
                           fb  │         └── slew_boost ◄────────────┤ (AC-coupled, class B)
                               └─ Cc from vout                       │
 trim0..3 ──► feedback_divider (rhigh string, 16 taps, tree select) ◄┘
```

## Operation

With en low the bias is off, and run_n holds the amplifier output and the pass gate at vin, so the input draws only leakage. When en rises the bias starts, ready rises, and only then does run_n fall. The reference then reaches the amplifier through the soft-start resistor and capacitor (4 us at typical), and the output follows it without overshoot. enable also drives arm, which rises from a timer of the soft start's own resistor and capacitor about 4.5 of its time constants after run_n falls and falls with run_n (enable_sequence bench on the schematic: 17.9 us after en at typical, 28.0 us at slow_cold, 10.9 us at fast_hot). arm is wired at the top level for the next revision of slew_boost, which must not act on the soft start, and has no load yet.

The loop is compensated by a current buffer. Cc (1.8 pF) runs from vout into the source of the amplifier's output NMOS cascode, so a step at the output moves the amplifier output at once, by Cc over the capacitance of that node, while the integral path through the pair removes the error. Cff (1.75 pF) from vin to the amplifier output makes the gate follow input ripple. The follower's pull-up carries a fixed 24 uA plus eight times the sense current of the pass device (1/200 of the load), which keeps the gate pole ahead of the loop as the load grows. The amplifier's tail takes no share of the load.

On a fast load edge, slew_boost adds a rectified and amplified copy of the output's slope to the amplifier output: a 1 pF cap_cmim from vout feeds a common-gate input in each half, and the pull-down half (gain 8) answers a falling output while the pull-up half (gain 32) answers a rising one. Between edges both halves idle below their thresholds, at about 5 uA in all.

The trim code is two's complement on trim3..trim0. Code 0000 is the nominal tap, 0111 raises the output by 3.5% and 1000 lowers it by 4%, in 0.5% steps. An open or grounded trim input selects the nominal tap.

## Ports

| Port | Direction | Function |
|---|---|---|
| vin | supply | 2.4 to 3.6 V input |
| vout | output | 1.2 V rail, 0 to 10 mA, 100 pF cap_cmim placed at the load |
| vss | supply | ground |
| vref | input | 0.6 V reference from the chip, through up to 10 kOhm |
| en | input | 1.2 V logic, high enables the regulator |
| trim0..trim3 | input | 1.2 V logic trim code, held static by the fuse block |

## Results

The table below is `spec/table.md` of the full run `signoff run signoff/bosun_rail.toml` (signoff 1.6c) that `.ci/run` made on a clean clone on 2026-12-26. In that run the error amplifier is its extracted layout (capacitance only, fingers merged as `doc/layout.rst` describes) and every other block is its schematic with estimated wire loads. signoff marks a row "on the schematic" whenever any block of its testbench is still a schematic, so every row below reads so, although each testbench that contains the amplifier (all but bias_start, divider_taps, divider_pole, enable_sequence and slew_boost) simulates it extracted. The run ended SIGNOFF OPEN, so the design is not signed off. The rows not met stand in `signoff/pending` with their reasons. The trimmed_accuracy, untrimmed_spread and adaptive_factor rows run their 30 mismatch samples at the typical corner, and slew_boost_idle runs 30 samples at every corner. untrimmed_spread holds the three-sigma spread of the error before trim over those samples to 3.5%, the narrower side of the trim range. The whole `.ci/run` took 29 min 34 s on 8 cores. The phase margin is taken with the loop broken at fb and at the pass-device gate, which opens the follower's sense loop too, and the smaller is given.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output error from 1.2 V, the worst of mean error and half the peak-to-peak ripple in a transient, at no load, 0.1, 1 and 10 mA, nominal trim code, typical corner | at most 1.5 | 0.11133 | % | typical | 0.11133 | 0.11133 | met on the schematic |
| output error from 1.2 V, the worst of mean error and half the peak-to-peak ripple in a transient, at no load, 0.1, 1 and 10 mA, nominal trim code | at most 1.5 | 0.29358 | % | fast_hot | 0.044333 | 0.29358 | met on the schematic |
| largest output excursion during the 0.1 to 10 mA step and its return, error amplifier extracted | at most 150 | 297.35 | mV | slow_cold | 248.48 | 297.35 | missed on the schematic |
| stretch goal for the same excursion | at most 80 | 297.35 | mV | slow_cold | 248.48 | 297.35 | missed on the schematic (stretch) |
| time from the start of either edge until the output stays within 1% of its final value, error amplifier extracted | at most 2 | 1.257 | us | slow_cold | 0.83371 | 1.257 | met on the schematic |
| loop phase margin, transistors | at least 45 | 50.343 | deg | fast_hot iload=10m | 50.343 | 69.62 | met on the schematic |
| output error from 1.2 V after trim at 27 C, 3.0 V and 1 mA, then held from 0.1 to 10 mA at the corner | at most 1.5 | 0.3317 | % | typical sample 11 | 0.0683 | 0.3317 | met on the schematic |
| input current at no load, enabled, divider included | at most 100 | 80.682 | uA | typical | 80.682 | 80.682 | met on the schematic |
| rejection of input ripple at 100 kHz with a 10 mA load, transistors | at least 25 | 33.879 | dB | slow_cold | 33.879 | 36.422 | met on the schematic |
| time from enable to 90% of the output, transistors | at most 20 | 15.116 | us | slow_cold | 5.9079 | 15.116 | met on the schematic |
| highest output during start-up | at most 1.32 | 1.1991 | V | typical | 1.1973 | 1.1991 | met on the schematic |
| peak error amplifier tail current during start-up over its settled value | at most 10 | 2.1358 | x | slow_cold | 1.8597 | 2.1358 | met on the schematic |
| share of the pair's current difference fed back into the tail, at full input imbalance | at most 0.9 | 0.81839 |  | typical sample 22 | 0.79106 | 0.81839 | met on the schematic |
| time from enable until the bias current reaches 90% of its settled value | at most 5 | 0.38459 | us | slow_cold | 0.028664 | 0.38459 | met on the schematic |
| load-step deviation of the Verilog-A model against the transistors, parameters from block simulations at the same corner | at most 20 |  | % |  |  |  | not measured |
| loop phase margin with only the divider's current, smaller of the fb and gate cuts | at least 45 | 49.081 | deg | fast_hot iload=0 | 49.081 | 50.362 | met on the schematic |
| highest output after a 10 us disable at 10 mA | at most 1.32 | 1.1991 | V | typical | 1.1976 | 1.1991 | met on the schematic |
| time from the second enable to 90% of the output | at most 20 | 15.12 | us | slow_cold | 5.9086 | 15.12 | met on the schematic |
| highest output while en falls and the regulator turns off at 10 mA | at most 1.32 | 1.2011 | V | typical | 1.1942 | 1.2011 | met on the schematic |
| highest output when the amplifier output starts at 0 V | at most 1.32 | 1.1991 | V | typical | 1.1973 | 1.1991 | met on the schematic |
| highest output while vin ramps to 2.4 or 3.6 V in 10 or 100 us with en high | at most 1.32 | 1.2031 | V | fast_hot tramp=100u vfinal=3.6 | 1.199 | 1.2031 | met on the schematic |
| largest output peak-to-peak from 2 us after a 1 mA load step with 10 ns edges to the end of its 6 us hold, resting at 1 and at 9 mA | at most 12 | 2.545 | mV | slow_cold level=1m | 0.03 | 2.545 | met on the schematic |
| three sigma of the output error before trim at 27 C, 3.0 V and 1 mA over the mismatch samples, at most the trim range's narrower side, so that a three-sigma sample trims to within half a step | at most 3.5 | 2.8722 | % | typical, 3sigma of 30 samples | -3.4098 | 2.8722 | met on the schematic |
| largest output excursion while the input falls 0.3 V in 100 ns and comes back, static load 0.1 and 10 mA | at most 150 | 70.869 | mV | slow_cold iload=10m | 51.96 | 70.869 | met on the schematic |
| time from the start of either input edge until the output stays within 1% of its final value, static load 0.1 and 10 mA | at most 2 | 1.0388 | us | slow_cold iload=100u | 0.73178 | 1.0388 | met on the schematic |
| largest output excursion during a 0 to 10 mA step and its return from no load at all, 100 ns edges, error amplifier extracted | at most 150 |  | mV |  |  |  | not measured |
| time from the start of either edge of the step from no load until the output stays within 1% of its final value | at most 2 |  | us |  |  |  | not measured |
| charge that slew_boost moves at out within 2 us of each input edge, both halves, idle current removed; printed only | no limit | 0.019522 | pC | typical iload=100u | 0.01495 | 0.030431 | measured on the schematic (stretch) |
| loop phase margin with one half of slew_boost held at about 5 uA by a bench current into its input (half 1 pull-down, half 2 pull-up), smaller of the fb and gate cuts | at least 45 | -123.15 | deg | typical half=2 iload=10m | -123.15 | 19.644 | missed on the schematic |
| net static current from slew_boost into out, from a transient, with the amplifier output held at its 0.1 mA level | at most 20 | 34.199 | nA | fast_hot sample 14 | 0.080922 | 34.199 | missed on the schematic |
| highest ref_soft while run_n still holds the amplifier off | at most 10 | 0.018468 | mV | fast_hot | 0.013826 | 0.018468 | met on the schematic |
| worst tap ratio against 0.5 / (1 + 0.005 code) over the 16 codes | at most 0.05 | 0.012008 | % | typical | 0.012008 | 0.012008 | met on the schematic |
| pole of the feedback node at the worst trim code | at least 50 | 199.78 | MHz | slow_cold | 199.78 | 241.43 | met on the schematic |

no_load_step_deviation and no_load_step_settling (the same step from no load at all) give no figure: the run stops with timestep too small 31 to 50 ns into the rising load edge at the three corners, because revision 2's halves answer each other's charge and the output is lost. Both stand in `signoff/pending` with revision 3 of slew_boost, which is not built in transistors yet (`doc/load_step_attempts.rst`, attempts 16 to 19).

The load step misses its row on the falling edge at every locked corner. At 3.6 V and -20 C the rising edge of the same step loses the output, as the step from no load does, and the release dips by far more than 150 mV. No bench of the project holds that crossing yet. The attempts are recorded in `doc/load_step_attempts.rst`. The load step at typical is plotted in `doc/load_step.png`, drawn by `scripts/plot_load_step.tcl` from the load_step bench of the same run, with the error amplifier extracted.

![Load step at typical, schematic](doc/load_step.png)

The drawn amplifier has its own configuration, `signoff/error_amp.toml`, whose run in the same `.ci/run` ended SIGNOFF PASS: zero errors in the kit's DRC deck, an LVS match with `circuit/error_amp.sp`, the extraction, the planted layout fault caught by LVS, and the row below on the extracted netlist (30 mismatch samples at the typical corner). `make amp_corners` runs that row at all three corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| share of the pair's current difference fed back into the tail, at full input imbalance, drawn and extracted | at most 0.9 | 0.82785 |  | typical sample 1 | 0.78275 | 0.82785 | met |

![Error amplifier layout](doc/error_amp_layout.png)

## Using the project

`make` runs the load step at the typical corner and writes `doc/load_step.png` with gnuplot, which `make test` does not need. `make test` is the test command. It runs the tests of the project's own measurement scripts and netlist generators, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `make crossings` runs each block's shortest bench at the crossings of the operating ranges that the locked corners leave out, outside CI, and rewrites `doc/crossings.rst`. `make netlists` rewrites the netlists that scripts type out (the divider's resistor string and the probed copy of the top level used by the stability bench).

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`) and the SG13G2 kit under `$PDK_ROOT`. `signoff` simulates every bench at the corners locked in `signoff/bosun_rail.limits.toml` and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason, and it is not a sign-off.

| Folder | Contents |
|---|---|
| circuit | one hand-written SPICE subcircuit a block, and the top level `bosun_rail` |
| bench | ngspice testbenches, the shared fixture and the measurement scripts in `bench/measure` |
| trim | the production trim procedure |
| scripts | netlist generators and the plot script |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the measurement scripts, trim helpers and generators, planted faults |
| layout | the error amplifier's Magic script, its GDS fix-up, the finger merge of its extracted netlist and its picture |
| doc | architecture as built, design review, design notes, layout and its notes, and the load-step and phase-margin attempts |
