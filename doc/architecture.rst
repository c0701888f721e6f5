Architecture as built
=====================

bosun-rail is a capacitor-less 1.2 V low-dropout regulator for SG13G2. It runs
from 2.4 to 3.6 V between -20 and 85 C and feeds up to 10 mA into a rail with a
100 pF cap_cmim. Every block is one hand-written SPICE subcircuit in
``circuit/``. Every transistor is sg13_hv, resistors are rhigh or rppd and
capacitors cap_cmim. The error amplifier is also drawn (see "Error amplifier
layout"), and every testbench simulates its extracted netlist. The bias block sets 1 uA unit currents (PMOS unit w=2u
l=2u on pbias, NMOS unit w=1u l=2u on nbias), constant-gm, about 0.73 to
1.4 uA over the corners.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Contents
   * - bosun_rail
     - vin vout vss vref en trim0..3
     - Wires the blocks. Cc 1.8 pF from vout to cc, Cff 1.75 pF from vin to
       out, estimated wire loads.
   * - enable
     - vin vss en vref ready ref_soft on_n run_n arm
     - hv NMOS level shifter on en with a 3.3 MOhm rhigh pull-up (under 2 uA
       while en is high). on_n powers the bias down. run_n = NOT(en AND ready),
       with a Schmitt trigger on ready. While run_n is high ref_soft is held at
       0 V. Afterwards vref reaches ref_soft through two series hv NMOS
       switches and 1.9 MOhm onto 2 pF (4 us at typical). The switch driver
       is supplied from ready. arm comes from a timer of the same rhigh and
       cap_cmim (13 MOhm onto 2 pF) and a NOR with run_n. It rises 17.9 us
       after en at typical, 28.0 us at slow_cold and 10.9 us at fast_hot,
       with ref_soft then within 1.4 to 2.4% of vref, and falls with run_n.
   * - bias
     - vin vss on_n pbias nbias ready
     - Beta multiplier (K = 4, about 100 kOhm rppd), a start-up injector that
       runs until the core carries vin/(2 x 6 MOhm), power-down switches, and
       an undervoltage detector (rhigh divider into an NMOS comparator with
       hysteresis) so that ready rises only when the core runs and vin is
       above about 1.8 to 2.2 V.
   * - error_amp
     - vin vss ref fb out cc pbias nbias boost tail_sense run_n
     - PMOS pair (8u/2u, two fingers, own well) with NMOS diode loads. Tail is
       2 uA fixed plus 0.8 times the difference of the pair's currents from
       two current-subtraction mirrors, and nothing else. Each subtraction
       diode idles at about 0.2 uA from a small nbias sink, so the adaptive
       tail answers within a load edge. A 2 kOhm rppd from the tail node to
       tail_sense (the pair's common source) carries the whole tail. boost is
       the gate of the subtraction diode that conducts when fb is above ref.
       Output stage: the current into out is I1 - I2, but cross-coupled
       copies add 2 (I1 + I2) to both branches, so each cascode carries 5 I.
       The copies are long (NMOS units 16u/4u, PMOS units 8u/8u) to hold the
       error before trim, and the NMOS copies carry 3 I1 and 2 I2, so the
       PMOS mirrors are 1 to 1. The NMOS cascode's source is cc, where Cc
       lands. NMOS copies are cascoded at the same current density to match
       drain voltages. A PMOS ties out to vin while run_n is high, and
       minimum NMOS shunts hold the inner nodes at vss.
   * - gate_buffer
     - vin vss in gate pbias boost sense run_n
     - PMOS source follower (160u/0.45u, own well) from in to gate, whose
       drain reaches vss through an NMOS switch that is open while run_n is
       high. Pull-up: 24 uA fixed, plus eight times the sense current, plus a
       PMOS on boost (half the subtraction current). A PMOS ties gate to vin
       while run_n is high.
   * - slew_boost
     - vin vss vout out gate sense pbias nbias run_n
     - Two AC-coupled class-B current amplifiers from vout into out. Each has
       a 1 pF cap_cmim into a class-AB common-gate input (idle about 1.4 uA),
       a threshold near 1.6 times the idle current, and a rectifier held just
       below conduction by a replica. The pull-down half (gain 8) fires on a
       falling vout, and a filtered tenth of the sense current (0.5 us) raises
       its threshold with the load. The pull-up half (gain 32) fires on a
       rising vout, and its common-gate bias is referred to vss so that an
       input droop does not fire it. Both output mirrors are held off while
       run_n is high. The gate port carries no device.
   * - pass_device
     - vin gate vout sense
     - sg13_hv_pmos, L = 0.45 um, 199 fingers of 15 um to vout and one finger
       to sense (1/200 of the width).
   * - feedback_divider
     - vin vss vout fb trim0..3
     - rhigh string of 223 equal units (30 to 59 kOhm over the corners, so 20
       to 40 uA), 16 taps, a binary tree of hv NMOS switches, four level
       shifters with 7.5 MOhm pull-ups, and a 0.25 pF cap_cmim from vout to
       the tap region that holds the fb pole above 200 MHz.

Operation
---------

With en low the bias is off and run_n holds out and the gate at vin. When en
rises the bias starts, and ready rises once the core runs and vin is high
enough. run_n then falls and ref_soft ramps to vref. In regulation the loop is
vout, divider, fb, pair, out, follower, gate, pass device. Cc (1.8 pF) makes a
fast proportional path from vout to out with gain Cc / C(out), about 1,
with Cff at 1.75 pF. The pair's integral path has its zero at 0.5 gm1 K / Cc.
The sense current raises the follower pull-up with the load.

On a fast load edge slew_boost's current adds to the loop. The charge that it
leaves on out holds after the edge, and the linear loop then removes the
remaining error. Between edges both halves idle below their thresholds and
add almost nothing to the loop gain.

Budgets as simulated
--------------------

The figures are from the full sign-off run named in the README, with the error
amplifier extracted and the other blocks as schematics, where each row's worst
corner is given. The figures below come from the benches of that run.

At no load and typical the regulator draws 80.7 uA (limit 100), of which
slew_boost takes about 4.6 uA. The phase margin is at least 49.08 degrees from
no load to 10 mA at the three corners. It is taken with the loop broken at fb
and at the pass-device gate, which opens the follower's sense loop too, and
the smaller is given. Supply rejection at 100 kHz and 10 mA is at least
33.9 dB. Start-up to 90% takes at most 15.1 us, at slow_cold. Over the 30
mismatch samples the error before trim spreads 2.87% at three sigma. The load
step deviates by 248 to 297 mV against a 150 mV limit and settles within
1.26 us at the three locked corners. At 3.6 V and -20 C the
rising edge of the same step loses the output, as the step from no load does,
and the release dips by far more than 150 mV.
