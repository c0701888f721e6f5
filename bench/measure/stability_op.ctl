* operating point of the stability benches
* take the operating point from a start-up of st_settle with steps of
* st_step (both set by the deck)
* Plain op and its stepping can settle the enable logic and the soft-start
* switch in a state that does not regulate, so the transient op is used alone.
* The sources ramp up over its first 2 us: with every source at full value
* from the first point, the divider resistors' thermal nodes went to NaN at
* typical and 10 mA and the run stopped.
optran 0 0 0 $st_step $st_settle 2u

* keep the operating point of each AC analysis
* Every AC analysis runs the transient op again from the start, so the deck
* runs no op of its own. The first AC analysis of the cuts leaves its
* operating point in plot op1, which the margin report reads for vout.
option keepopinfo
set vout_dc = "op1.vout"
