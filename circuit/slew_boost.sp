* Slew boost
.subckt slew_boost vin vss vout out gate sense pbias nbias run_n
* No device drives gate. A direct gate pull rang inside the falling edge,
* so the port is kept only for the top level's wiring.

* input gate bias from vss
xsrc_cg vcg pbias vin vin sg13_hv_pmos w=1u l=2u ng=1          $ half a unit
xrep_n vcg vcg rep_in vss sg13_hv_nmos w=1u l=1u ng=1          $ a third of xin_down, half of xsrc_up
xrep_p vss vss rep_in rep_in sg13_hv_pmos w=2u l=1u ng=1       $ a third of xsink_down, half of xin_up
xcvcg vcg vss cap_cmim w=8u l=8u                               $ 0.1 pF holds the input gates through an edge

* pull-down input
* The PMOS common gate takes the rising part of vout, so a rebound does not
* leave xin_down cut off while Cd recharges.
xcdown vout down_in cap_cmim w=25.8u l=25.8u                   $ Cd 1 pF, kick N Cd / C(out) near 2.8 with the 1.75 pF Cff, fires above about 0.8 mV/ns
xin_down d_down vcg down_in vss sg13_hv_nmos w=3u l=1u ng=1    $ idle 1.4 uA near weak inversion
xsink_down vss vss down_in down_in sg13_hv_pmos w=6u l=1u ng=1 $ class AB partner of xin_down

* pull-down threshold
* The load share follows the sense current through a 0.5 us filter, so the
* threshold is still high during the release that follows a long 10 mA load,
* and still low during the falling edge that follows a light load.
xthr_down d_down pbias vin vin sg13_hv_pmos w=4.7u l=2u ng=1   $ 1.6 times the idle of xin_down
xsense_down sense_n sense vss vss sg13_hv_nmos w=1u l=1u ng=1  $ about a tenth of xsensed, gate only on sense
xsensep_down sense_n sense_n vin vin sg13_hv_pmos w=2u l=1u ng=1   $ diode of the sense copy, same size as xsensec_down
xrsense_down sense_n sense_slow vss rhigh w=0.5u l=23u b=7     $ 500 kOhm
xcsense_down sense_slow vin cap_cmim w=25.8u l=25.8u           $ 1 pF, 0.5 us with xrsense_down
xsensec_down d_down sense_slow vin vin sg13_hv_pmos w=2u l=1u ng=1   $ filtered sense share into the threshold, one to one

* pull-down rectifier held just below conduction
* xclamp_down takes the idle excess of the threshold and holds d_down where
* xdiode_down carries about 0.4 nA, set by the replica stack below it.
xdiode_down d_down d_down vin vin sg13_hv_pmos w=1u l=0.5u ng=1   $ small and short, a few fF on d_down
xclamp_down vss hold_down d_down d_down sg13_hv_pmos w=4u l=1u ng=1   $ wide enough to sink the whole threshold excess at a small overdrive
xrepd_down rep_down rep_down vin vin sg13_hv_pmos w=100u l=0.5u ng=10    $ 100 times xdiode_down, for its 0.4 nA idle; 200 times lowered the fast_hot idle tail but slowed the fast_hot transients (design notes)
xrepc_down hold_down hold_down rep_down rep_down sg13_hv_pmos w=0.6u l=1u ng=1   $ two thirds of the current density of xclamp_down
xrepi_down hold_down nbias vss vss sg13_hv_nmos w=1u l=20u ng=1     $ about 0.09 uA

* pull-down output, gain 8
xcopy_down x_down d_down vin vin sg13_hv_pmos w=4u l=0.5u ng=2      $ gain 4, short for a small d_down
xmirror_down x_down x_down vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ minimum diode, small x_down
xpulldown out x_down vss vss sg13_hv_nmos w=2u l=0.45u ng=2         $ gain 2, small gate so x_down rises within a few ns
xoff_down x_down run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ minimum, holds the output off while run_n is high

* pull-up input
* Both gates come from the vss stack, so an input droop does not fire it.
xcup vout up_in cap_cmim w=25.8u l=25.8u                       $ Cd 1 pF, as xcdown
xsrc_up vin vcg up_in vss sg13_hv_nmos w=2u l=1u ng=1          $ idle 1 uA, class AB partner of xin_up
xin_up d_up vss up_in up_in sg13_hv_pmos w=4u l=1u ng=1   $ near weak inversion at the 1 uA idle

* pull-up rectifier held just below conduction
xthr_up d_up nbias vss vss sg13_hv_nmos w=1.7u l=2u ng=1       $ 1.55 times the idle of xin_up
xdiode_up d_up d_up vss vss sg13_hv_nmos w=1u l=0.5u ng=1   $ small and short, a few fF on d_up
xclamp_up vin hold_up d_up vss sg13_hv_nmos w=4u l=1u ng=1   $ sources the whole threshold excess at a small overdrive
xrepd_up rep_up rep_up vss vss sg13_hv_nmos w=100u l=0.5u ng=10     $ 100 times xdiode_up
xrepc_up hold_up hold_up rep_up vss sg13_hv_nmos w=1.6u l=2u ng=1   $ half the current density of xclamp_up
xrepi_up hold_up pbias vin vin sg13_hv_pmos w=1u l=40u ng=1         $ about 0.025 uA, halves the rectifier idle for the wider xpullup

* pull-up output, gain 32
xcopy_up y_up d_up vss vss sg13_hv_nmos w=4u l=0.5u ng=2            $ gain 4
xmirror_up y_up y_up vin vin sg13_hv_pmos w=4u l=0.45u ng=2   $ diode of the output mirror, a quarter of xpullup
xpullup out y_up vin vin sg13_hv_pmos w=32u l=0.45u ng=8            $ gain 8, the release binds at 10 mA
xoff_up y_up run vin vin sg13_hv_pmos w=1u l=0.45u ng=1   $ minimum, holds the output off while run_n is high

* run inverter
xrunp run run_n vin vin sg13_hv_pmos w=1u l=0.45u ng=1   $ minimum inverter
xrunn run run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ minimum inverter

* wire loads
xw1 down_in vss cparasitic c=5f   $ coupling capacitor to its input
xw2 up_in vss cparasitic c=5f     $ coupling capacitor to its input
xw3 x_down vss cparasitic c=5f    $ mirror gate across the output devices
xw4 y_up vss cparasitic c=5f      $ mirror gate across the output devices
xw5 d_down vss cparasitic c=2f    $ short local net
xw6 d_up vss cparasitic c=2f      $ short local net

.ends slew_boost
