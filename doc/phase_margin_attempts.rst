Phase-margin attempts
=====================

The specification asks for 45 degrees of phase margin from 0.1 to 10 mA at
every corner. The stability bench opens the loop at fb and at the gate net
and reports the smaller margin. The gate cut breaks the fb, Cc and sense
paths together.

The row is met on the schematic. The amplifier's tail takes no load share,
so the fb cut is valid at every point, and k = Cc / C(out) near 1 (Cc 1.8 pF,
Cff 1.75 pF, with a 2 uA fixed tail) holds the gate cut at 10 mA. With the error
amplifier extracted, the full run named in the README gives 50.34 degrees at
worst over 0.1 to 10 mA, at fast_hot and 10 mA, and 49.08 degrees with the
divider's current alone, at fast_hot (slew_boost idle).

Before the tail lost its load share, the fb cut had a right-half-plane pole
at 10 of the 15 points, where the tracked tail closed a positive local loop
(gate, sense finger, tail share, pair common mode, output stage imbalance,
out), and the gate cut fell to 39.8 degrees at fast_hot and 10 mA.

Attempts
--------

Each attempt was run on a copy of the design with the one change, with the
stability bench at the corners named, schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - The gate buffer's tail share removed, so the tail carries only its
       1 uA and the adaptive feedback
     - The fb cut is valid at fast_hot (76 to 83 degrees) and the gate cut
       gives 66.0 / 62.4 / 52.8 / 46.9 / 44.2 / 40.6 degrees there. The
       release edge of the load step then runs vout to 3.0 V (1796 mV at
       typical), because the output stage's pull-up current is five times a
       1 uA tail.
   * - 2
     - The PMOS side of the output stage made 2 % stronger (xoutp and xmixp
       widened), so that a rise of the common-mode current lifts out and the
       local loop turns negative
     - vout at the measured points fell to 1.13 to 1.19 V at fast_hot, and
       the fb cut stayed positive at slow_cold at every load.
   * - 3
     - As 2, with 1 %
     - The same pattern, vout 1.16 to 1.19 V at fast_hot, positive fb cut at
       slow_cold.
   * - 4
     - Tracked pull-up of the follower raised from 8 to 12 and 16 times the
       sense current, to move the gate pole
     - The fast loop's crossover rose with it. At fast_hot the gate cut gave
       46.2 and 44.6 degrees at 1 mA, and 36.1 degrees at 10 mA with 16 times.
   * - 5
     - Tail without a load share (kept from here on), Cff 2 pF
     - 47.0 degrees at 10 mA and 55.6 at no load, typical.
   * - 6
     - Output cascodes at 9 I instead of 5 I, Cc 1.5 pF and Cff 1 pF
     - 46.4 degrees at 10 mA and 66.0 at no load, typical. The pole of the
       current buffer (gm / Cc) had limited the 10 mA margin.
   * - 7
     - Both, with the copy cascodes scaled to one ninth of the output
       cascode so that c1 and c2 sit at the voltage of cc
     - 52.2 to 83.6 degrees over the 18 points. Without the scaling vout
       read 1.189 V at fast_hot.
   * - 8
     - Pair at W/L 0.5 and 0.25, in strong inversion
     - Good margins, but the systematic offset grew as gm fell and vout
       read 1.165 to 1.181 V at fast_hot. Rejected.
   * - 9
     - Fixed tail doubled to 2 uA for the release slew, Cc 1.5 pF, Cff 2 pF
     - 45.3 degrees at no load at typical and 43.5 at slow_cold. Failed.
   * - 10
     - 2 uA tail, Cc 1.8 pF, Cff 1.75 pF
     - 51.9 degrees at worst, 54.5 at typical.
   * - 11
     - 2 uA tail, cascodes at 9 I, Cc 2 pF, Cff 2.2 pF
     - 53.8 degrees at worst, 55.6 at typical, with slew_boost in place. The
       trimmed_accuracy row then failed: one mismatch sample at typical read
       8.1% before trim and 3.9% after, because the copies' mismatch enters
       out at 9 I against a signal of I1 - I2. Reverted.
   * - 12
     - The follower's source-gate voltage held through the edge: a 0.11 us
       RC filter on the tracked pull-up, half of the pull-up filtered, and
       followers two and four times as wide
     - 10 mA margins of 15.3, 34.8, 50.7 and 48.0 degrees at typical. The
       tracked pull-up is a wideband local feedback on the gate (loop gain
       near 0.8 at 10 mA) that holds the gate pole up, so each of these cost
       margin. The buffer was kept as it is.

   * - 13
     - 2 uA tail, cascodes at 5 I, Cc 1.8 pF, Cff 1.75 pF (the design)
     - 48.0 degrees at worst (slow_cold, 10 mA), 49.7 at typical, and 56.1
       at no load, with slew_boost in place.

Attempts 1 to 4 bear on the first design, 5 to 11 and 13 on the tail without
a load share, and 12 on the follower's source-gate voltage.

Margin with slew_boost conducting
---------------------------------

The project row ``phase_margin_boost`` asks for the same 45 degrees with one
half of slew_boost held at 5 uA of output current (stability_boost bench).
It is not met. With the design as it stands (Cd 1 pF, pull-down gain 8,
pull-up gain 32) the 30 points of the stability_boost bench in the full
``.ci/run`` on a clean clone (2026-12-26, error amplifier extracted, the other
blocks schematic) give 19.6 to -30.6 degrees with the pull-down half held and
-44.9 to -123.2 degrees with the pull-up half held (worst at typical and
10 mA). In an earlier run two of the 30 points (fast_hot, 0.3 mA) gave
no figure: the bench's transient operating point stopped with timestep too
small. The bench clock now has a DC path, its integrator and hold current
wait for the start-up, and its transient takes 20 ns steps (the bench's
comments give each cause).

A conducting half is a linear current amplifier from vout through Cd into
out, so it adds N Cd / C(out) to the fast path k = Cc / C(out) near 1. At
10 mA the loop without the half has 49.6 degrees at typical, so any added
fast-path gain of a few tenths costs the margin, while a kick needs N Cd /
C(out) of several. The attempts below were run with the stability_boost
bench and the load_step bench at typical, schematic, each on the design
with the one change.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - #
     - Change
     - Result
   * - 14
     - None (Cd 1 pF, gains 8 and 32)
     - Pull-down half held: 13.9 degrees at 0.1 mA, -27.9 at 10 mA; pull-up
       half held: -51.8 and -127.3. Load step 268 mV.
   * - 15
     - Cd 0.25 pF in both halves
     - Pull-down: 54.8 degrees at 0.1 mA, 11.4 at 10 mA; pull-up: -11.3 and
       -95.3. Load step 523 mV, because the kick fires only above four times
       the rate.
   * - 16
     - Cd 0.25 pF and the pull-up gain 8 instead of 32
     - Pull-up: 47.1 degrees at 0.1 mA, 3.0 at 10 mA. Load step 521 mV on
       the falling edge and 696 mV on the release.

No Cd and gain meet 45 degrees at 10 mA and still kick: the row stays open
in ``signoff/pending`` with its figure. Meeting both needs a half whose
small-signal gain while it conducts a few uA is far below its gain when it
fires, an expanding current amplifier instead of a linear one, which is a
change of the architecture.
