* bosun-rail regulator
.subckt bosun_rail vin vout vss vref en trim0 trim1 trim2 trim3

* control and bias
xenable vin vss en vref ready ref_soft on_n run_n arm enable
xbias vin vss on_n pbias nbias ready bias

* regulation loop
xamp vin vss ref_soft fb out cc pbias nbias boost tail_sense run_n error_amp
xbuffer vin vss out gate pbias boost sense run_n gate_buffer
xpass vin gate vout sense pass_device
xdivider vin vss vout fb trim0 trim1 trim2 trim3 feedback_divider
xslew vin vss vout out gate sense pbias nbias run_n slew_boost

* compensation
xcc cc vout cap_cmim w=34.6u l=34.6u    $ Cc 1.8 pF, holds the integral zero below the no-load crossover, top plate on the current buffer input
xcff out vin cap_cmim w=34.2u l=34.2u   $ Cff 1.75 pF, sets k = Cc / C(out) near 1 for margin at 10 mA

* wire loads
xw1 gate vss cparasitic c=60f       $ gate bus along the 200 pass fingers
xw2 vout vss cparasitic c=120f      $ output bus and divider feed
xw3 out vss cparasitic c=10f       $ amplifier output to the follower gate
xw4 fb vss cparasitic c=10f        $ divider tap to the pair, across the block
xw5 ref_soft vss cparasitic c=10f  $ soft-start capacitor to the pair
xw6 sense vss cparasitic c=15f     $ sense finger at the far end of the pass device
xw7 boost vss cparasitic c=15f     $ amplifier to the buffer pull-up
xw8 cc vss cparasitic c=5f         $ short, Cc sits beside the amplifier
xw9 pbias vss cparasitic c=30f     $ runs to every block
xw10 nbias vss cparasitic c=20f    $ runs to the amplifier and slew_boost
xw11 run_n vss cparasitic c=20f    $ runs to three blocks
xw12 out vss cparasitic c=10f      $ out run to slew_boost
xw13 sense vss cparasitic c=5f     $ sense tap at slew_boost

.ends bosun_rail
