Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and
hand calculation only. A second reading of the same plan added the case R8.
After the first netlist changed the plan, the architecture as built
(``doc/architecture.rst``) was reviewed again the same way, which gave R9 to
R14. The first measured load step changed the architecture once more (the
slew_boost block and a tail with no load share), and that revision was
reviewed by reading and hand calculation, which gave R15 to R19. The second
measured load step replaced slew_boost with the voltage-mode detectors of
revision 3 (a kick on the pass gate, handovers into out and a sink on vout).
That change was first bounded with ideal sources on the landed loop, and the
revised plan was then read by one reviewer who had only the specification and
the plan, which gave R20 to R23. R24 came later from a mismatch run of the
built regulator.
Each finding below gives the case that fails, how serious it is, what the
design does about it, and the bench or row that shows it. The figures come
from the schematic runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A supply capacitor on a Miller node must be nine times the Miller
       capacitor to make the gate follow vin, which moves the second pole
       from about 4 MHz to 0.4 MHz at 0.1 mA and leaves 25 to 35 degrees.
     - Blocks phase margin
     - Current-buffer compensation. Cc runs from vout into the source of the
       output NMOS cascode (port cc), so the amplifier output carries only
       Cff and its own capacitance.
     - Row ``phase_margin`` and ``supply_rejection`` on one netlist
   * - R2
     - With a still gate the pass stage gains 20 dB at 10 mA, and a 1 MHz
       crossover leaves only 20 to 23.5 dB of rejection at 100 kHz.
     - Blocks supply rejection
     - Cff from vin to the amplifier output and a fast inner loop through
       Cc, whose crossover grows with the load current.
     - Row ``supply_rejection``
   * - R3
     - The first load-step budget was wrong. A linear loop at 1 to 2 MHz
       needs the gate to swing 0.42 V within the 100 ns edge and loses
       200 to 270 mV.
     - Blocks load-step deviation
     - Time-domain budget at the 0.1 mA start of the edge. The current
       buffer gives the gate a proportional path with gain Cc / C(out), and
       the adaptive tail speeds the integral path during the edge.
     - Row ``load_step_deviation``, each edge printed by the load_step bench
   * - R4
     - A boost taken from the magnitude of the error pulled the gate up
       during a load increase, and on a release at fast_hot only the fixed
       pull-up acted.
     - Risks load-step deviation
     - The boost is the gate of the one subtraction mirror that conducts
       when fb is above ref. The follower pull-up tracks the load through
       the 1/200 sense finger.
     - load_step bench, ``release_gate_rise_mv`` on the release edge
   * - R5
     - At no load only the divider current flows in the pass device, the
       second pole sits near 0.1 MHz and the margin is 16 degrees or less,
       while the stability row starts at 0.1 mA.
     - Risks regulation
     - Divider current of 20 to 40 uA as the minimum load, a 2 uA fixed
       tail for the no-load crossover, and regulation taken as the worst of
       mean error and half the ripple.
     - Project row ``stability_no_load``, row ``regulation``
   * - R6
     - After a disable at 10 mA the amplifier output rests low, and on
       enable the follower pulls the gate down before the bias runs, so
       vout passes 1.32 V.
     - Risks start-up overshoot
     - run_n ties the amplifier output and the gate to vin while off.
       run_n and ref_soft are released only after the bias reports ready.
     - Project rows ``restart_overshoot``, ``restart_time`` and
       ``forced_out_overshoot``
   * - R7
     - With en already high, a vin ramp let ref_soft charge from vref from
       time zero, so the output had to jump once the loop could work.
     - Risks start-up overshoot
     - vref reaches the soft-start resistor only through a switch closed by
       run, which needs the bias to run.
     - Project row ``vin_ramp_overshoot``
   * - R8
     - Cc closes a fast loop through the cascode, follower and pass device
       that does not pass fb. A probe at fb sees that loop closed and reads
       60 to 90 degrees while the whole loop has 10 to 40.
     - Weakens the verification
     - The stability bench opens the loop at fb and at the gate net, which
       cuts the fb, Cc and sense paths together, and reports the smaller
       margin over every unity-gain crossing.
     - Row ``phase_margin`` and ``stability_no_load``, both cuts printed
   * - R9
     - At 2.4 V and 10 mA the follower's source must reach vin minus two
       threshold voltages, and the review took the NMOS copies' cascodes to
       hold cc at a diode voltage, leaving out at 0.95 V and the pass device
       in dropout.
     - Wrong as a fault
     - The cascodes' gate is set by a long diode near 1.0 V, so cc sits near
       0.23 V. At slow_cold, 2.4 V and 10 mA the schematic puts out at 0.43 V
       with both devices of the NMOS branch saturated.
     - Row ``regulation`` at slow_cold
   * - R10
     - The follower's pull-up grows from 29 to 426 uA over the load step, so
       its source-gate voltage rises by about 0.2 V, and out must travel
       0.52 V where the gate travels 0.31 V. With Cc / C(out) of 1.3 that
       alone is about 400 mV.
     - Blocks load-step deviation
     - Open. A filter on the tracked pull-up and a wider follower both held
       the source-gate voltage better but cost 5 to 40 degrees at 10 mA,
       because the tracked pull-up is what holds the gate pole up
       (``doc/phase_margin_attempts.rst``). slew_boost supplies the extra
       charge on out instead.
     - Row ``load_step_deviation``, ``doc/load_step_attempts.rst``
   * - R11
     - 223 equal units would give a 0.9% trim step.
     - Wrong as a fault
     - Each step is a fractional segment built from equal units in series
       and parallel, so the steps are 0.48 to 0.52% and every ratio lies
       within 0.012% of its target.
     - Project row ``trim_ratio``
   * - R12
     - The tracked tail raises the pair's common-mode current with the load,
       and any imbalance of the output stage (each branch carries 5 I) turns
       it into a load-dependent offset. With fb held, the same path is a
       positive loop at DC.
     - Risks trimmed accuracy and phase margin
     - The tail is the fixed I0 (now 2 uA) plus B times the pair's
       difference, and takes no load share. The release that the share
       used to speed up is now slew_boost's pull-up half.
     - Rows ``phase_margin`` (fb cut at every point) and
       ``trimmed_accuracy`` with 30 mismatch samples
   * - R13
     - The gate-cut margin falls to 45.1 degrees at 10 mA at typical and to
       39.8 degrees at fast_hot, which leaves no room for mismatch or
       extraction.
     - Risks phase margin
     - k = Cc / C(out) is lowered to about 1 (Cc 1.8 pF, Cff 1.75 pF) with
       the fixed tail at 2 uA. Output cascodes at 9 I gave more margin but
       multiplied the copies' mismatch into an 8% output error before trim,
       so they stay at 5 I.
     - Row ``phase_margin`` at every corner
   * - R14
     - When en falls, the bias may stop before run_n ties the gate, and the
       follower then pulls the gate down at 10 mA, which can take vout past
       1.32 V within a few nanoseconds.
     - Weakens the verification
     - A disable at 10 mA is now a project row.
     - Project row ``disable_overshoot``
   * - R15
     - While one half of slew_boost fires, its gain N Cd / C(out) adds to
       the fast path's k behind the input pole, so the loop crosses at 40 to
       750 MHz over the load range against gate poles of 45 to 350 MHz. A
       ripple of a few millivolts then refires the other half, a limit cycle
       at 10 mA.
     - Blocks load-step settling and deviation
     - The pull-down half's threshold carries a filtered tenth of the sense
       current, so it fires less as the load grows, and its output gain is
       8. Neither half drives the gate, because a direct gate pull rang
       inside the falling edge. Open in part: the firing state has no
       budget yet, and with the pull-down rectifier's idle lowered further
       than in the design the load step at fast_hot broke into this limit
       cycle (design notes, "slew_boost idle current at fast_hot").
     - Project row ``ringing`` (1 mA steps with 10 ns edges around 1 and
       10 mA) at every corner, row ``load_step_settling``
   * - R16
     - An input idling at 1 to 2 uA reaches twice its idle current only
       after vout has fallen 24 mV, and an output mirror that starts from
       its rail needs another 7 ns, so the first output comes 14 ns into the
       edge with vout 100 mV down.
     - Risks load-step deviation
     - Each output mirror is held just below conduction by a replica, and
       the threshold sits at about 1.6 times the input's idle current. The
       first output still comes about 15 ns into the edge, so the pass
       current 20 ns in stays short of the plan's 1.8 mA.
     - Row ``load_step_deviation`` at every corner, with the pass current
       20 ns into the falling edge printed by the load_step bench, and
       ``t_on_ns`` of the slew_boost bench
   * - R17
     - With a vin-referenced common-gate bias, a 0.3 V input droop in 100 ns
       at 10 mA fires the pull-up half while Cd holds its source at vout, and
       vout falls by about 150 mV.
     - Risks function
     - The pull-up half's common-gate device is biased from a stack
       referred to vss.
     - Project row ``line_step_deviation`` at 0.1 and 10 mA, every corner,
       which also prints slew_boost's charge into out
   * - R18
     - The AC analysis linearises slew_boost at idle, where its output
       devices are off, so a margin with the block in place says nothing of
       the firing state.
     - Weakens the verification
     - The stability_boost bench holds one half's output at 5 uA with a slow
       bench integrator on its input, stopped before the operating point so
       that it is no part of the AC loop. Open: with a half conducting, the
       margin is 19.4 degrees at best and negative at most points, because a
       linear half adds N Cd / C(out) to the fast path; a Cd small enough for
       45 degrees leaves no kick (attempts 14 to 16 of the phase-margin
       record).
     - Project row ``phase_margin_boost`` at five loads, each half and every
       corner, listed as open

   * - R19
     - A static current into out becomes an output offset through the
       pair's 14 uS: 25 nA moves vout by 0.3%.
     - Risks trimmed accuracy
     - Each rectifier idles at a fraction of a nA, set by a replica, so each
       output idles at a few nA at typical and the two halves balance. Open:
       at fast_hot the pull-down's mismatch tail reaches 34 nA; three ways
       of lowering its idle held the row but stopped runs, slowed CI past
       its time, or started the R15 limit cycle (design notes).
     - Project row ``slew_boost_idle`` at every corner with 30 mismatch
       samples, row ``trimmed_accuracy``
   * - R20
     - Once the kick overrides the follower, the pass gate is a bare
       integrator of 5 to 8 pF inside the output's own integrator. A kick
       that runs on for 2 ns after vout turns puts 0.28 V more on the gate,
       vout overshoots into the sink's range, and the halves answer each
       other. In the ideal bound a 3 ns lag on every output latched vout
       near 2.9 V.
     - Blocks load-step deviation and the step from no load
     - Phase lead in each detector (a series resistor and capacitor in the
       sensor's coupling adds about 12 ns of vout's slope), a kick that is
       cut while the gate already falls fast, and a chain from the dead zone
       to 1 mA of at most 10 ns. Open: the transistor sink half held the
       release to 84 mV at typical beside an ideal kick, but every
       transistor kick half tried so far lost the output after its first
       kick (load-step attempts 16 to 19).
     - Project rows ``no_load_step_deviation`` and ``no_load_step_settling``,
       rows ``load_step_deviation``, ``load_step_settling`` and ``ringing``
       at every corner. The block bench's delay rows come with the block.
   * - R21
     - A 0.3 V input step in 100 ns at 10 mA moves vout by 20 to 25 mV
       within the edge while the detectors' 0.5 us average moves 2 mV, most
       of a dead zone, so the sink fires on the rising step and the kick on
       the falling one.
     - Risks line-step deviation and settling
     - Firing on a real vout excursion is allowed, ringing after it is not.
       The detectors are to be referred to vss, so that vin itself does not
       reach them.
     - Project rows ``line_step_deviation`` and ``line_step_settling`` at 0.1
       and 10 mA, every corner
   * - R22
     - At slow_cold the soft start is within 3% of vref only 21 to 24 us
       after en, so a bench that opens its window before slew_boost is armed
       measures a disarmed block and passes by construction.
     - Weakens the verification
     - enable's arm rises from an RC timer of the soft start's own rhigh and
       cap_cmim, about 4.5 soft-start time constants after run_n falls.
       Every bench that judges slew_boost opens its window after arm, prints
       arm's lowest level in the window and withholds its figures where arm
       is low. The startup bench prints the time from en to arm.
     - ``arm_us`` of the startup bench at every corner, the arm check of the
       load_step, no_load_step, ringing and line_step benches
   * - R23
     - A dead zone set by a current ratio follows kT/q (15 mV of vout at
       -20 C, 22 mV at 85 C), and with 3 mV of sensor mismatch it spreads
       over 36 to 52 mV.
     - Weakens the verification, risks the first output at slow_cold
     - The dead zone is defined once, as the vout dip or rise at which a
       half's output reaches 1 uA, set by a voltage offset in the sensor's
       bias, with each output at most 20 nA at rest. Open until revision 3's
       block is built.
     - The block bench's dead-zone rows (20 to 45 mV) and the static
       currents into gate, out and vout, each with 30 mismatch samples at
       every corner, come with the block
   * - R24
     - Output-stage copies in weak inversion spread the untrimmed error to
       5.3% at three sigma, beyond the trim range.
     - Blocks trimmed accuracy
     - Long copies, 1-to-1 PMOS mirrors.
     - Project row ``untrimmed_spread``
