* enable with soft start
.subckt enable vin vss en vref ready ref_soft on_n run_n arm

* level shifter for en
xshift shift_n en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ pulls shift_n near vss against the pull-up at en 1.08 V, slow_cold
xpullup vin shift_n vss rhigh w=0.5u l=125u b=7 $ 3.3 MOhm typical, 2.1 MOhm and 1.7 uA at fast_hot

* buffer to vin level
* Keep the first stage long, so an en that rests mid-rail draws only about a microamp here.
xen_p en_hv shift_n vin vin sg13_hv_pmos w=0.5u l=10u ng=1 $ long channel limits current at a mid-rail input
xen_n en_hv shift_n vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ long channel limits current at a mid-rail input
xon_p on_n en_hv vin vin sg13_hv_pmos w=2u l=0.45u ng=1 $ drives the bias power-down gates
xon_n on_n en_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ half of the PMOS width for a centred trip point

* Schmitt trigger on ready
* Keep the input pair long, so a slow or parked ready draws at most about 2 uA and gives one edge.
xrdy_p1 ready_px ready vin vin sg13_hv_pmos w=0.5u l=40u ng=1 $ long channel limits current at a mid-rail input
xrdy_p2 ready_b ready ready_px vin sg13_hv_pmos w=0.5u l=4u ng=1 $ shorter, keeps ready_b at the rail while ready moves
xrdy_pf ready_px ready_b vss vin sg13_hv_pmos w=0.5u l=10u ng=1 $ feedback, sets the lower threshold
xrdy_n1 ready_nx ready vss vss sg13_hv_nmos w=0.5u l=40u ng=1 $ long channel limits current at a mid-rail input
xrdy_n2 ready_b ready ready_nx vss sg13_hv_nmos w=0.5u l=4u ng=1 $ shorter, keeps ready_b at the rail while ready moves
xrdy_nf ready_nx ready_b vin vss sg13_hv_nmos w=0.5u l=10u ng=1 $ feedback, sets the upper threshold
xrdy_pi ready_s ready_b vin vin sg13_hv_pmos w=1u l=0.45u ng=1 $ small inverter, restores polarity
xrdy_ni ready_s ready_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum inverter

* run_n low only when en, the clean ready and ready itself are all high
* Keep ready itself in the stack, so run_n follows vin during a vin ramp while the slow Schmitt nodes settle.
xrunn_p1 run_n en_hv vin vin sg13_hv_pmos w=2u l=0.45u ng=1 $ drives about 100 fF of amplifier and buffer gates
xrunn_p2 run_n ready_s vin vin sg13_hv_pmos w=2u l=0.45u ng=1 $ drives about 100 fF of amplifier and buffer gates
xrunn_p3 run_n ready vin vin sg13_hv_pmos w=0.5u l=40u ng=1 $ weak, limits current while ready falls slowly
xrunn_n1 run_n en_hv runn_x1 vss sg13_hv_nmos w=2u l=0.45u ng=1 $ three in series, each as wide as the PMOS
xrunn_n2 runn_x1 ready_s runn_x2 vss sg13_hv_nmos w=2u l=0.45u ng=1 $ three in series, each as wide as the PMOS
xrunn_n3 runn_x2 ready vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ three in series, each as wide as the PMOS

* Hold the stack's inner nodes at vin while en is low, so they have a DC path when all three NMOS are off.
xrunn_h1 runn_x1 en_hv vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum, off and leakage only while en is high
xrunn_h2 runn_x2 en_hv vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum, off and leakage only while en is high

* run from the ready level
* Supply this inverter from ready, so the switch stays open at power-up whatever state the logic wakes in.
xrun_p run run_n ready vin sg13_hv_pmos w=1u l=0.45u ng=1 $ drives only the switch gate
xrun_n run run_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum inverter

* soft start
* Stack the switch, so that with vin at 0 its leakage stays below the hold device's and ref_soft rests near 0 V.
xswitch_a vref run switch_x vss sg13_hv_nmos w=1u l=0.45u ng=1 $ about 10 kOhm on at slow_cold, small against the resistor
xswitch_b switch_x run soft_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 $ same as the upper device
xswitch_t switch_x run_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ grounds the middle node while off, a DC path and better isolation
xsoft_r soft_mid ref_soft vss rhigh w=0.5u l=73u b=7 $ 1.9 MOhm, with the capacitor 4 us at typical
xsoft_c ref_soft vss cap_cmim w=36.5u l=36.5u $ 2 pF, forty times the amplifier gate load
xhold ref_soft run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ leaks more than the stacked switch, still tens of pA at 85 C

* arm timer
* Build the timer from the same rhigh and cap_cmim as the soft start, so
* that it follows the soft start over the corners and trips near five of
* its time constants, once ref_soft has come within about 1% of vref.
xarm_r run arm_timer vss rhigh w=0.5u l=250u b=15 $ 13 MOhm, with the capacitor about 18 us to arm at typical
xarm_c arm_timer vss cap_cmim w=36.5u l=36.5u $ 2 pF, the soft start's capacitor
xarm_reset arm_timer run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ empties 2 pF within tens of ns once run_n rises

* arm high once the timer trips, low while run_n is high
* Keep the first inverter long, because its input passes the trip point
* over several microseconds.
xarm_ip arm_late arm_timer vin vin sg13_hv_pmos w=0.5u l=10u ng=1 $ long channel limits the crossing current
xarm_in arm_late arm_timer vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ long channel limits the crossing current
xarm_p1 arm_x arm_late vin vin sg13_hv_pmos w=2u l=0.45u ng=1 $ NOR pull-up, two in series
xarm_p2 arm run_n arm_x vin sg13_hv_pmos w=2u l=0.45u ng=1 $ NOR pull-up, two in series
xarm_n1 arm arm_late vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR pull-down
xarm_n2 arm run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR pull-down

* wire loads
xcw1 shift_n vss cparasitic c=3f $ short local net
xcw2 en_hv vss cparasitic c=3f $ short local net, three gates
xcw3 ready_b vss cparasitic c=2f $ inside the Schmitt trigger
xcw4 ready_s vss cparasitic c=3f $ short local net, two gates
xcw5 run vss cparasitic c=3f $ to the two switch gates
xcw6 switch_x vss cparasitic c=1f $ between stacked switches
xcw7 soft_mid vss cparasitic c=3f $ switch to the soft-start resistor
xcw8 arm_late vss cparasitic c=2f $ short local net
xcw9 arm vss cparasitic c=20f $ runs to slew_boost
.ends enable
