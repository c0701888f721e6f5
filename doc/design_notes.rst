Design notes
============

Each note records a failure met while the first netlist was built, its cause
and its fix. Figures are from schematic runs at the typical corner unless a
note says otherwise.

Unmatched standing current at the amplifier output
--------------------------------------------------

A fixed 20 uA from pbias units was added to the PMOS cascode and a fixed
20 uA from nbias units to the NMOS cascode, to raise the cascode pole. The
output settled at 1.03 V. The two currents come from different mirrors, and
their difference is larger than the whole 2 uA tail, so the pair saturated.
The standing currents were removed. The cascode current now comes from the
ratio-matched output mirrors (gain K = 2), which carry the load-tracked tail.

Tracked current left out of the tail
------------------------------------

The gate buffer's tracked current ran into the amplifier's ``track`` port,
which was connected to nothing inside the amplifier. The tail therefore did
not grow with the load. ``track`` is now the tail summing node, and the
2 kOhm rppd from ``track`` to ``tail_sense`` (the pair's common source)
carries the whole tail, so its drop reads the tail current at two ports.

Starved tail at full load
-------------------------

With a strong-inversion pair (W/L 1) and a 10 kOhm sense resistor, the
50 uA tracked tail at 10 mA needed more than the input's headroom. The tail
sources left saturation and the release edge ran the output to 2.9 V. The
pair is now W/L 4 with two fingers, the sense resistor is 2 kOhm, and the
tail takes the sense current one to one.

Output mirror in triode at full load
------------------------------------

At 10 mA the NMOS output mirror (fingers of W/L 0.5) carried 17 uA with
0.19 V across it and sat in triode. The loop gain fell to 46 dB and the
output to 1.11 V. The mirrors were widened to W/L 4 (NMOS) and W/L 8 (PMOS)
fingers, saturated from 1 to 80 uA.

Systematic offset of the mirrors
--------------------------------

With hv devices at L = 1 um, the mirror outputs and their diodes saw drain
voltages up to 1.2 V apart, and the amplifier alone showed 27 mV of input
offset (bench dev_amp). L = 2 um brought it to 11 mV. Cascoding the two
NMOS copies with the output cascode's bias gives both paths into ``out`` the
same drain voltage, and the offset is now 0.17 mV.

Miller capacitor across the pass device
---------------------------------------

A 10 pF capacitor from vout to the gate was tried as the capacitively coupled
path. It moves the gate by 0.7 of the output step, which is less than the
0.3 V that 5 mA needs, so the deviation stayed at 420 mV. It also lowered
the no-load margin from 21 to -1 degrees. It was removed.

Sense finger outside the regulating state
-----------------------------------------

With the loop open and the gate pulled low, the main pass fingers are in
triode but the sense finger, whose drain sits at an NMOS diode, is not. Its
current then ran to about 0.5 mA and the tracked tail to 100 uA. The
adaptive bench sent the buffer's tracked current to a dummy node, so that it
measured B alone, until the tail's load share was removed. The same effect bounds the tail at start-up, which
the row ``startup_tail_bound`` watches.

Slow feedback node at slow_cold
-------------------------------

The divider's taps see about 15 kOhm at slow_cold, which against 0.25 pF of
string, tree and pair gives a 40 MHz pole. A 0.25 pF cap_cmim from vout to
the tap region cancels it, and the feedback node now follows the tap ratio
to above 200 MHz at every code.

Switch driver of the soft start during a supply ramp
----------------------------------------------------

The inverter that drives the soft-start switch rose with vin during a supply
ramp before ready did, and closed the switch early. It is now supplied from
ready, so the switch stays open until the bias runs. The ready output
therefore charges the switch gate, a few femtofarads.

Operating point at full load
----------------------------

With an ideal current source as the 10 mA load, the operating point failed
to converge, because the source drives vout negative on the way. The
stability bench and the trim procedure load the output through a source whose
current falls to zero below 0.2 V, and set node values for vout, fb and the
gate.

Measurement scripts
-------------------

Four slips in the ngspice control scripts were caught by the measurement
tests in ``tests/cases``. ``alter @$name[acmag]`` reads ``$name[acmag]`` as a
variable index, so the probes were never driven and the form
``alter $name acmag = 1`` is used. A ``<`` in a ``let`` line is a
redirection, so comparisons use ``lt`` and ``ge``. ngspice has no ``sum``
function, so sums are ``mean`` times the length. A flat output gave 293 dB of
rejection, so ripple more than 120 dB below the input is now refused as below
the transient's resolution.

Stability bench at a state that does not regulate
-------------------------------------------------

The stability bench took its operating point from ngspice's op with gmin and
source stepping. At slow_cold, and at three loads at typical, both stepping
methods failed and the op settled with ref_soft near 0.42 V and vout between
0.81 and 1.08 V. The enable logic and the soft-start switch hold state, and
the stepping does not pass through the enable sequence. A transient started
from that point rose to 1.201 V within 40 us, so the state is not a second
stable point of the regulator. The bench now takes its operating point from a
100 us transient op alone (``optran 0 0 0 100n 100u 0``), and every load and
corner regulates at the point where the loop gain is measured.

Regulation window inside the soft start
---------------------------------------

The regulation bench read its no-load window from 26 to 30 us. At slow_cold
the soft start (about 7 us there) had not settled, and the bench reported
1.46 %. The load windows now start after 50 us, seven time constants at
slow_cold, and the same state reads 0.16 %. The load-step and trim benches
were moved to the same start.

Disabled operating point
------------------------

With en low, the operating point of the whole regulator did not converge at
slow_cold. Gmin and source stepping both failed, so the regulation, load-step,
stability, supply-rejection and start-up testbenches started from ngspice's
transient fallback. While the bias is off, several nodes connect to the rest of
the circuit only through transistors that are all off. Their voltage is then set
by femtoampere leakages, and the Newton iteration has almost nothing to hold
them by.

=========  ===================  ==================================================  ===========================================
block      node                 why it floats with en low                           DC path
=========  ===================  ==================================================  ===========================================
enable     runn_x1, runn_x2     inner nodes of the three series NMOS that pull      minimum PMOS from each node to vin, gated
                                run_n low, whose gates (en_hv, ready_s, ready)      by en_hv
                                are all low
enable     switch_x             middle of the stacked soft-start switch, both       minimum NMOS to vss gated by run_n, which
                                halves open                                         makes the switch a T-switch
error_amp  c1, c2               between the copy mirrors and their cascodes,        proposed: minimum NMOS to vss gated by
                                all off with nbias at 0 V                           run_n
error_amp  cc                   between the NMOS cascode and the output mirror      as for c1
error_amp  tail, tail_sense     between the off tail source and the pair, whose     as for c1, on tail
                                gates sit at 0 V
=========  ===================  ==================================================  ===========================================

The soft-start capacitor is held by the hold device, the bias core by its
power-down switches, and the divider's string and tree by the string itself and
the trim code, so none of them floats. Every added device is off while the
regulator is enabled, and none carries current while it is disabled.

The enable change alone was not enough at slow_cold. The error amplifier now
has the same minimum NMOS shunts on c1, c2, cc and tail, gated by run_n, and
on a copy of the regulator without slew_boost the disabled operating point then
converged by gmin stepping at typical and slow_cold and directly at fast_hot,
with no transient fallback. slew_boost ties both output mirror gates to their
rails while run_n is high, and the gate buffer gives the follower's open drain
a path to vin (see below).

In the whole regulator with slew_boost, the load_step bench's operating point
now converges by gmin stepping at typical and fast_hot. At slow_cold gmin and
source stepping still fail and ngspice falls back to the transient operating
point, which then finishes. The node that floats there has not been found.
Every node of slew_boost reaches a rail through a diode or a switch while
run_n is high, so the search starts with the devices that leak least at
-20 C.

Amplifier output forced low at fast_hot
---------------------------------------

The start-up testbench with the amplifier output forced to 0 V reached 2.50 V
at fast_hot, 3 ns after the start and long before en rises. The initial state
has out and vout at 0 V with vin already at 3.6 V. The gate buffer's follower
then holds the gate at 1.7 V against its own hold device, so the pass device
starts with about 200 mA into the 100 pF load, while the amplifier's 2 um hold
device needs about 10 ns to lift out. The same race peaks at 1.16 V at typical
and 0.31 V at slow_cold, below the settled output, so the row holds there.

Because the follower overrides the gate hold while run_n is high, the fix is to
open the follower's drain while run_n is high, so that the gate hold alone sets
the gate whatever out does. The gate buffer now has an NMOS
switch (40 um) between the follower's drain and vss, gated by the buffer's own
run, and a minimum PMOS that ties the open drain to vin. The forced case at
fast_hot then peaks at 1.18 V (startup_forced, schematic).

Filtered follower pull-up
-------------------------

A 0.3 us RC filter (600 kOhm rhigh, 0.5 pF) on the gate of the follower's
tracked pull-up held the follower's current through the load edge, so that out
would travel only as far as the gate. The loop then rang inside the falling
edge with a 35 ns period, between 0.8 and 1.26 V. The tracked pull-up is a fast
local feedback around the gate that holds the gate pole up while the pass
device's gm rises, and the filter removed it during the edge. The filter was
removed, and slew_boost supplies the extra charge on out instead.

slew_boost threshold and gain
-----------------------------

With Cd at 1 pF and a threshold only 0.5 uA above the input's idle current,
the pull-down half fired on the 1.3 mV/ns decay of vout with the pass device
off, and the two halves then drove each other between 0.3 and 2.9 V. An output
gain of 20 with a first response at 24 ns rang with the pass current swinging
from 0 to 11 mA. The threshold now sits near 1.6 times the idle current, and
the output gains were first cut to 8 and 16. Once Cff was raised to 2.2 pF for
the phase margin, C(out) doubled and the same gains gave 442 mV, so Cd went to
1 pF on both halves and the pull-up gain to 32.

slew_boost rectifier nodes
--------------------------

With L = 4 um devices the rectifier node of the pull-down half carried 54 fF
and needed about 20 ns to slew 0.6 V. The rectifier and copy devices are now
L = 0.5 um, and the first output comes about 14 ns into the edge. A class-A
input also stayed cut off after a rebound until its sink recharged Cd, so the
pull-down missed the second dip of the falling edge. A PMOS common-gate
partner on the input makes it class AB.

slew_boost load schedule
------------------------

A sense-controlled shunt on the pull-down input moved the input node by
0.24 V during the edge and used up the signal current, so the second half of
the falling edge got no kick. The load share now raises the pull-down
threshold instead. Unfiltered, it held the pull-down off through the second
half of the falling edge (358 mV), and without it the pull-down fired through
the release (435 mV). Through a 0.5 us filter the threshold is still high
during the release that follows a long 10 mA load and still low during the
falling edge that follows a light load.

slew_boost idle current into out
--------------------------------

With the rectifier idling at 2.4 nA, the short pull-down output device, with
2 V across it against the diode's 0.4 V, idled at 150 nA and moved vout by
20 mV. The replica clamp now holds each rectifier at 0.1 to 0.4 nA. When the
pull-up output was widened to gain 32, the halves no longer balanced and
22 nA flowed into out at typical. Halving the pull-up replica current brought
it back to 1.4 nA (slew_boost bench, typical, no mismatch).

slew_boost held in conduction
-----------------------------

Held at 5 uA by a fixed bench current into its input, either half took the
loop out of regulation, because the amplifier sources or sinks only a few uA
at light load. The stability_boost bench therefore places a 5 uA current at
out in place of the half's output, and a slow bench integrator sets the
input current until the half returns exactly that much. At typical and
0.1 mA this gave 21 degrees with the pull-down half conducting and an
unstable loop with the pull-up half (stability_boost, schematic). A
conducting half adds N Cd / C(out) to the fast path's gain, and the design has
not yet been given the firing-state budget that the plan asks for.

Copy mismatch at nine times the pair current
--------------------------------------------

With the output cascodes run at 9 I for the 10 mA margin, each branch into out
carried nine copies of the pair's currents against a signal of I1 - I2. In
mismatch sample 21 at typical the copies' errors summed to 0.78 uA, the pair
settled 49 mV out of balance, and the output read 8.1% high before trim and
3.9% after, outside the trim range. The cascodes are back at 5 I, and the
10 mA margin is held by k = Cc / C(out) near 1 instead (Cc 1.8 pF, Cff
1.75 pF).

Planted tail fault no longer caught
-----------------------------------

The planted fault that widens the subtraction mirrors' feed devices to B = 1
was caught by the adaptive_factor row while the fixed tail was 1 uA. With the
tail at 2 uA the runaway stops where the feed devices leave saturation, and
the adaptive bench, which reads B from the tail at full imbalance, reads at
most 0.887 over 30 samples at typical. The fault is listed as open in
``signoff/pending`` until the bench reads B below saturation.

Mend: the adaptive bench runs a second copy of the amplifier, loaded by its
next stage, on half of the bias block's current, set by bench unit diodes at
0.5 uA. There the tail of B = 0.8 settles near 5 uA, far below the feeds'
saturation, and b_factor is the larger of the two readings. In signoff sim of
the adaptive bench at typical over 30 samples the design reads 0.815 to 0.853
(0.774 to 0.807 on the bias block's current alone); nominal slow_cold reads
0.815 and fast_hot 0.831. A copy with the planted patch applied reads 0.918
to 0.928 over the same 30 samples, so the row catches it again.

Stability bench with a half of slew_boost held
----------------------------------------------

Failure: with the pull-up half held, a point of the stability_boost bench
took more than 15 minutes, and half of the points ended with vout far from
1.2 V. The transient that finds the operating point rang with the held
half's fast path for as long as it ran (a plain transient of the same deck
with no damping took 5 minutes and stored 50,000 points; with the damping
below, 7 seconds). A first damping, gated by ``time``, had no effect inside
the transient operating point, which took as long as with no damping. A bench
current of 5 uA at out, present from the first step, pushed the start-up
down until the integrator had caught up, about 35 us at 10 mA, so the
pull-down half at 10 mA had not settled by 100 us. The integrator on fb was
also part of the AC loop at both cuts, so the earlier figure of 21 degrees at
0.1 mA with the pull-down half held included a bench path.

Fix: a bench clock node (1 pF charged by 10.1 nA, clamped at 1 V) gates a
1 kOhm and 20 pF shunt on each half's input and the integrator, both on for
the first 98.5 us and off in the last microsecond and in DC, where they carry
no current and have no slope; the 5 uA at out rises with the same clock over
30 us; the bench prints an error if the clock is below 1 V at the operating
point. All 30 points now run in 3 min 43 s on 8 cores, and vout sits within
1.2 V +- 18 mV at each. The stability and stability_boost benches now share
the fixture (``bench/stability_fixture.sp``) and the control steps
(``bench/measure/stability_op.ctl``, ``bench/measure/stability_cuts.ctl``);
the stability bench's margins are unchanged to the printed digit at typical.
The clock, the integrator's start and the bench current's ramp were changed
again later ("stability_boost bench's clock and start-up at fast_hot" below).

slew_boost idle current at fast_hot
-----------------------------------

Failure: in signoff sim of the slew_boost bench at fast_hot over 30 samples,
4 samples exceeded the 20 nA of static current into out, 34.2 nA at worst,
all pull-down: the rectifier's idle passes three small mirrors, whose
mismatch at 85 C gives the pull-down output a long tail (48.8 nA against the
pull-up's 14.7 nA in the worst sample).

Not fixed. Three attempts, each held the idle row and failed elsewhere:

1. xrepi_down 40 um long instead of 20 um, halving the replica current:
   17.7 nA worst over 30 samples at each corner, but in the full CI run the
   start-up of mismatch sample 17 in the trim bench at typical and the load
   step at fast_hot stopped with "timestep too small".
2. The replica diode xrepd_down 200 times xdiode_down instead of 100 times:
   14.3 nA worst (fast_hot), 12.0 nA at typical and 9.1 nA at slow_cold, t_on
   13.1 to 15.0 ns at typical, and every row of the full CI run as before
   (load step 257, 275 and 262 mV). But the transient benches at fast_hot ran
   several times slower (startup_disable at fast_hot 801 and 856 s in two CI
   runs, against 132 s for the design in signoff sim; why was not found), and
   ``.ci/run`` took 29 min 13 s and then 30 min 37 s on a clean clone, over
   the 30 minutes that CI may take.
3. xrepc_down twice as wide (a third of the clamp's current density) with the
   100-times replica: 13.9 nA worst, and the startup_disable bench at
   fast_hot ran in 1 min 49 s, but the load-step deck at fast_hot broke into a
   limit cycle on the falling edge: the two halves fired in turn every 23 ns,
   vout swung from -0.6 to 1.7 V, and the run stopped with "timestep too
   small" (read from the waveform of that deck). This is the firing-state
   limit cycle of the design review's R15, and it shows that the load step at
   fast_hot sits close to it: with a smaller pull-down idle it tips over (the
   mechanism was not traced further).

The design keeps the 100-times replica and the 20 um xrepi_down, and the row
``slew_boost_idle`` stays open in ``signoff/pending`` with its figure. A
lower idle needs the firing state's budget first (R15), so that a later
first kick cannot start the limit cycle.

Stability benches' operating point at the first point of the transient
-----------------------------------------------------------------------

Failure: with the replica diode of slew_boost's pull-down doubled (attempt 2
above), the full CI run stopped the stability bench at typical and 10 mA and the
stability_boost bench at typical, pull-down half and 0.1 mA with "timestep
too small" at the operating point; the deck of the first, run again alone,
showed the thermal node of a divider resistor (xdivider.xru0.dt) at NaN at
the first point of the transient that finds the operating point, where every
source starts at full value.

Fix: that transient ramps the sources over its first 2 us (``optran ... 2u``
in ``bench/measure/stability_op.ctl``). The same deck then converges in 6 s,
and the stability margins at typical move by 0.2 degrees at most (55.7 to 55.9
at 3 mA). The bench clock of stability_boost is now a B-source current, and
the bench still finds the clock at 1 V at the operating point. The stability
bench's start-up is now 50 us, three times the slowest start-up, which gives
the same margins at typical to the printed digit in half the time; the
stability_boost bench keeps 100 us, since its integrator had not settled
within 50 us with the pull-up half held at 1 and 10 mA.
stability_boost bench's clock and start-up at fast_hot
------------------------------------------------------

Failure: in the clean-clone CI run of the design with the 100-times replica,
two of the stability_boost bench's 30 points (fast_hot, 0.3 mA, both halves)
gave no figure: the transient that finds the operating point stopped with
"timestep too small", after ngspice warned that the matrix was singular at
the bench clock. The clock was a current source into 1 pF with no DC path.
Given a 100 GOhm DC path, the clock started at its clamp (1 V, the DC
solution), so the damping shunts and the integrator were off from the start
and the point settled at vout 0.74 V. The start-up was then read at a few
times (the same deck with a shorter transient). With a clock that starts at
0 V (1 pF charged through a resistor), the integrator, on from the start,
had wound up to 0.23 V on the start-up's low fb 5 us in, and the run
stopped before 20 us. With the integrator held off until the clock reached
0.3 V, the pull-up half's hold current, drawn from out before the half
conducted, took vout to 1.31 V 8 us in, and the run stopped before 15 us.

Fix, in the bench only: the clock is 1 pF charged from 10 V through
939.6 MOhm, which starts at 0 V and reaches 1 V at 99 us; the integrator
starts at a clock of 0.25 V (24 us) and the hold current rises between 0.3
and 0.4 V (29 to 39 us), after the slowest start-up. With these, fast_hot and
10 mA stopped about 10 us in with the damping shunts on; the same deck ran
through with 20 ns steps instead of 100 ns, with the shunts off, or with the
clock held at 0 V, so the stop is the step control's and not the circuit's.
The bench takes 20 ns steps (``st_step``). All 30 points then give a figure
(``signoff sim`` of the bench at the three corners); the points that gave one
before moved by less than 1 degree, and the row stays open. The bench's
share of core time grew from about 35 core-minutes with 100 ns steps to 58
with 20 ns steps (user time of ``signoff sim`` of the bench at the three
corners).

Revision 3's sink half latched the release
------------------------------------------

In a scratch copy with the kick half still ideal, the first transistor sink
half held vout near 2.7 V after the release at typical and 3.3 V at
fast_hot. It has an NMOS sensor whose gate is coupled to vout and biased from
a replica through rhigh, a cascode from vout on the sensor, a PMOS threshold,
a lead network on the sensor gate, and the excess mirrored into the
handover (ten times) and through an NMOS mirror with a fixed pull-down into
the sink (500 times). Lowering the handover to five times and the sink to
125 times the excess, with the coupling capacitor at 2 pF instead of 4 pF, a
2 pF lead capacitor and half the bias offset, removed the latch. The release
then deviates 84 mV and settles in 0.35 us at typical, close to the bound's
58 mV. The cuts between the two were not recorded one by one, and the later
one has not been run at the other corners or beside a transistor kick half.

Revision 3's kick half lost the output
--------------------------------------

Fifteen transistor cuts of the kick half were run in a scratch copy with the
sink half ideal. In every one of them the output was lost after the first
kick (507 to 2119 mV on the falling edge at typical) and had not come back by
the end of the run. The cause was not isolated in those runs. The design
review's R20 describes the mechanism that fits: once the kick overrides the
follower, the pass gate integrates the kick, and a kick that runs on after
vout turns back drives the pass device far past the load. The kick half is
therefore still open, and the design keeps revision 2's slew_boost.

Untrimmed spread from the output-stage copies
---------------------------------------------

Over the 30 mismatch samples of the trim testbench the error before trim
spread to 5.30% at three sigma (signoff sim of the trim testbench at typical,
error amplifier extracted), where the specification expects about 2% and the
trim range corrects 3.5% on its narrower side. Each branch into out carries
5 I of copied current against the signal I1 - I2, and the copies were in weak
inversion (NMOS units 16u/2u, about 2.6% current match a unit), so each copy's
error reached fb at up to five times its weight. The NMOS copies of I1 and I2
were single units that the PMOS mirrors then multiplied by three and two. In a
40-sample run of the whole regulator on the schematic at 27 C, 3.0 V and 1 mA
(a deck outside the project), ideal NMOS copies cut the three-sigma error from
5.3% to 2.4%, ideal PMOS copies to 4.9%, an ideal pair with its loads to 4.8%,
and an ideal amplifier to 0.9%.

The copies are now long, NMOS units of 16u/4u (W/L 4, about 1.5%) and PMOS
units of 8u/8u (W/L 1, about 0.4%), and the NMOS copies carry 3 I1 and 2 I2,
so the PMOS mirrors are 1 to 1. The same 40-sample run gives 2.75%, and the
untrimmed_spread row reads 2.87% over its 30 samples (clean-clone .ci/run of
2026-12-26, amplifier extracted).

Three cuts on the way lost the output in the load step and were dropped. NMOS
units of 4u/8u (W/L 0.5) gave 1.56% in that run, but xoutn left saturation
with cc near 0.2 V during the falling edge, so the amplifier pushed out upward
and slew_boost's pull-up half then lifted the gate to vin. Units of 16u/8u
(W/L 2) lost the output too. The long NMOS sinks also removed an idle that
the short sinks' output conductance had given both subtraction diodes (about
0.17 uA each), so boost and low sat far from conduction and the adaptive tail
and the gate boost answered too late. xidle1 and xidle2 now set that idle
(0.19 uA at typical), and without them the 16u/4u units lost the output at
typical and slow_cold. With the copy branches now at 3 I and 2 I, the idle
and a tail about 0.3 uA higher, the no-load input current rose from 76.2 to
80.7 uA, and the slower d1 and d2 nodes lowered the no-load margin from 56.3
to 49.1 degrees (both clean-clone .ci/run figures, before and after).

Stability bench's transient op at fast_hot and 1 mA
---------------------------------------------------

With the long output-stage copies and the amplifier extracted, the stability
testbench stopped at fast_hot and 1 mA with "Transient op failed, timestep
too small", so the phase_margin row had no figure there (clean-clone .ci/run
of 2026-12-26). Run by hand on the same deck, steps of 200, 50 and 20 ns all
settled and gave the same 58.8 degrees, and only 100 ns failed. The
transient op now takes 50 ns steps, and all 18 points of the testbench gave a
figure at the three corners (signoff sim).
