* Gate buffer
.subckt gate_buffer vin vss in gate pbias boost sense run_n

* source follower in its own well
xfollow follow_drain in gate gate sg13_hv_pmos w=160u l=0.45u ng=16   $ wide for gm near weak inversion up to 500 uA, input capacitance part of C1

* open the follower while off
* Otherwise the follower overrides the gate hold whenever out starts low, and
* the pass device turns on before the regulator is enabled.
xfollow_on follow_drain run vss vss sg13_hv_nmos w=40u l=0.45u ng=4   $ 50 mV at the 500 uA follower current
xfollow_off follow_drain run vin vin sg13_hv_pmos w=1u l=0.45u ng=1   $ minimum, gives the open drain a DC path

* fixed pull-up
xfixed gate pbias vin vin sg13_hv_pmos w=48u l=2u ng=24   $ 24 unit sources keep the gate pole above 20 MHz at no load

* sense current into a PMOS diode
xsensed sense sense vss vss sg13_hv_nmos w=10u l=1u ng=2      $ carries 1/200 of the load
xsensem mirror sense vss vss sg13_hv_nmos w=10u l=1u ng=2     $ copies it 1 to 1
xmirrord mirror mirror vin vin sg13_hv_pmos w=10u l=1u ng=2   $ PMOS diode of the copy

* load-tracked pull-up
xtrackup gate mirror vin vin sg13_hv_pmos w=80u l=1u ng=16   $ eight times the sense current keeps the gate pole above the loop crossover

* release boost
xboost gate boost vin vin sg13_hv_pmos w=40u l=2u ng=20   $ half the I1 - I2 difference of the amplifier

* hold gate at vin while off
xrunp run run_n vin vin sg13_hv_pmos w=1u l=0.45u ng=1   $ minimum inverter
xrunn run run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ minimum inverter
xhold gate run vin vin sg13_hv_pmos w=10u l=0.45u ng=2   $ pulls 5 pF of gate to vin within 100 ns

* wire loads
xw1 gate vss cparasitic c=30f   $ follower source to the pass-device gate bus
xw2 sense vss cparasitic c=10f  $ sense finger to the diode
xw3 mirror vss cparasitic c=5f  $ short local net

.ends gate_buffer
