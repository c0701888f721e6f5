Load-step attempts
==================

The specification allows 150 mV of deviation for a load step from 0.1 to
10 mA and back with 100 ns edges, with 80 mV as a stretch goal. With
slew_boost and the error amplifier drawn and extracted, the full run named in
the README gives 264 mV at typical, 297 mV at slow_cold and 248 mV at
fast_hot, all on the falling edge, with settling of 0.83 to 1.26 us. The row
stays open with these figures.

Why the step and the margin pull apart
--------------------------------------

Cc from vout into the output cascode gives the amplifier output a fast
proportional path with gain k = Cc / C(out), and the pair adds an integral
path with its zero at 0.5 gm1 K / Cc. To first order the deviation is the gate
swing of about 0.36 V divided by k (1 + wz T), with T the 100 ns edge. The
same k sets the crossover of the loop, k gm_pass / CL, which grows sixty-fold
from no load to 10 mA. At 10 mA that crossover meets the cascode pole
(gm / Cc, near 100 MHz) and the gate pole (follower gm over 5 pF). The deepest
point of the falling edge comes about 40 ns into the edge, while the load is
still light, so the step needs a large k at light load and the margin needs a
small k at full load.

Attempts
--------

Attempts 1 to 4 used the amplifier, buffer and pass device with bench-side
bias stand-ins and an rhigh divider. Attempts 5 and 6 used the real divider.
Attempt 7 is the whole regulator. Margins are the gate cut at no load, 0.1, 1
and 10 mA; the step is the falling and rising edge.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Phase margin (deg)
     - Step (mV)
   * - 1
     - Cc 1 pF, Cff 0.8 pF (k about 1.2), K 2, follower pull-up 20 uA plus
       eight times the sense current
     - 21 / 49 / 55 / 49
     - 405 / 330
   * - 2
     - As 1, with a 10 pF capacitor from vout to the pass gate
     - -1 / 19 / 46 / 59
     - 420 / 323
   * - 3
     - As 1, with Cff 0.2 pF (k about 3 to 4)
     - 30 / 22 / 12 / 10
     - 160 / 115
   * - 4
     - As 3, with Cff 0.3 pF, a 40 uA fixed pull-up and the tail taking the
       sense current one to one
     - 27 / 41 / 18 / 19
     - 170 / 70
   * - 5
     - Twenty further candidates on the real divider: output gain K 1 with
       cross-coupled copies so the cascodes run at five times the pair
       current, a 1 uA fixed tail, a capped tail share, follower width and
       pull-up, Cc from 0.5 to 1.5 pF and Cff from 0.1 to 1 pF. The smallest
       step with every margin at 45 degrees or more came from Cc 1.5 pF and
       Cff 1 pF.
     - 55 / 77 / 54 / 46
     - 365 / 286
   * - 6
     - The smallest step among those candidates, with margins well short
     - 28 / 40 / 18 / 20
     - 169 / 75
   * - 7
     - Attempt 5 in the whole regulator with the real bias and enable
     - 55 / 77 / 53 / 45
     - 369

Attempts 8 to 15 follow the second revision of the architecture: the tail
without a load share, and slew_boost. Unless a run is named, the step comes
from a 9 us scratch copy of the load_step bench started from a transient
operating point, with falling and rising edges given as one figure each, at
typical and fast_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Step (mV)
   * - 8
     - Tail without the load share, no slew_boost
     - 485 / 1797 at typical. The release leaves the gate low, because the
       tail now slews out at a few uA.
   * - 9
     - A 0.3 us RC filter on the follower's tracked pull-up, to hold its
       source-gate voltage through the edge
     - 549 / 851 at typical. The loop rang inside the falling edge with a
       35 ns period, because the gate pole stayed low while the pass gm
       rose. Reverted.
   * - 10
     - slew_boost, first cut: Cd 0.5 pF on each half, output gains 8 and 16,
       with the first loop's Cc 1.5 pF and Cff 1 pF
     - 278 / 277 at typical, 296 / 240 at slow_cold, 275 / 250 at fast_hot;
       280 mV and 1.47 us of settling in the load_step bench at typical. The
       gate cut at 10 mA stays near 40 degrees, so this point misses the
       phase margin row.
   * - 11
     - As 10, on the retuned amplifier (2 uA tail, cascodes at 9 I, Cc 2 pF,
       Cff 2.2 pF), which meets the phase margin
     - 442 / 390 at typical, 471 / 516 at fast_hot. C(out) doubled, so the
       kick N Cd / C(out) halved.
   * - 12
     - As 11, with both output gains doubled (16 and 32)
     - 339 / 238 at typical, 358 / 424 at fast_hot
   * - 13
     - As 11, with Cd 1 pF on both halves
     - 298 / 343 at typical, 306 / 363 at fast_hot
   * - 14
     - As 13, with the pull-up gain doubled to 32 and its replica current
       halved to keep the idle current into out balanced, and the
       follower's drain switch and the amplifier's shunts for the disabled
       state
     - 301 / 185 at typical, 298 / 155 at slow_cold, 310 / 236 at fast_hot
       in the load_step bench, settling 1.64, 1.70 and 1.62 us. The
       amplifier's 9 I cascodes failed trimmed accuracy, see the next attempt.
   * - 15
     - As 14, with the output cascodes back at 5 I, Cc 1.8 pF and Cff
       1.75 pF (the design)
     - 257 / 197 at typical, 276 / 173 at slow_cold, 250 / 157 at fast_hot
       in the load_step bench, settling 1.03, 1.20 and 0.81 us

Attempts 10 to 15 show where the row stands. slew_boost's first output
comes about 15 ns into the falling edge, and the pass device carries only
0.44 to 0.68 mA 20 ns into the edge, against the 1.8 mA that 150 mV needs.
Every higher gain or faster input that was tried rang or latched, as the
firing-state budget predicts, and ideal kicks into out on the first loop had
already stopped at 133 to 160 mV. Before the pull-up replica was halved and the
follower's drain switch and the amplifier's shunts were added, the release
left the pass device off for about 0.4 us and vout fell 290 mV below its level
at typical (301 / 293 mV, settling 2.00 us). Which of those changes removed
the undershoot was not run apart. The
remaining levers are the follower's source-gate swing, which every attempt so
far paid for in margin, and an input faster than the 5 uA idle budget allows.

Revision 3 in transistors
-------------------------

Revision 3 replaces the derivative kick with two voltage-mode detectors, a
kick on the pass gate with a handover into out, and a sink on vout with its
own handover. Its ideal bound, placed in a scratch copy of the design in
place of slew_boost (signoff sim, load_step bench, error amplifier extracted),
gives 61.0 / 58.3 mV at typical, 53.7 / 52.6 mV at slow_cold and
70.1 / 65.3 mV at fast_hot, settling within 0.39 to 0.44 us. Each half was
then built in transistors in its own scratch copy, with the other half still
ideal, and run on the same bench at typical. None of these blocks is in the
design yet, so the rows above still describe revision 2.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Step (mV)
   * - 16
     - Sink half in transistors, first cut: an NMOS sensor with its gate
       coupled to vout by 4 pF and biased from a replica through rhigh, a
       cascode from vout, a lead network on the sensor gate, a PMOS
       threshold, the excess mirrored ten times into the handover and
       500 times into the sink. Kick half ideal.
     - 61 / 1757 at typical, 70 / 2383 at fast_hot. The release latched with
       vout near 2.7 to 3.3 V.
   * - 17
     - Further cuts of the sink half with lower output gains
     - 61 / 571 to 604, settling 1.02 to 1.03 us at typical. No latch, but
       the release was held far above the bound.
   * - 18
     - Handover five times and sink 125 times the excess, 2 pF coupling,
       2 pF lead capacitor, half the bias offset
     - 61 / 84, settling 0.35 us at typical, near the bound's 58 mV
   * - 19
     - Kick half in transistors (a PMOS follower on the sensor gate, a
       threshold mirror with a gate-slew cut, an output mirror held near
       conduction), sink half ideal. Fifteen cuts were run.
     - 507 to 2119 mV on the falling edge at typical. In every cut the
       output was lost after the first kick and had not recovered by the end
       of the run.

The kick half is the open part. Once it overrides the follower, the pass gate
is a bare integrator inside the output's own integrator (design review, R20),
and every transistor cut so far ran on after vout turned back. The row stays
open with revision 2's figures.
