* Error amplifier with adaptive tail
.subckt error_amp vin vss ref fb out cc pbias nbias boost tail_sense run_n

* input pair in its own well
xpair1 d1 ref tail_sense tail_sense sg13_hv_pmos w=8u l=2u ng=2   $ weak inversion at the 2 uA tail for a low offset, headroom at five times that
xpair2 d2 fb tail_sense tail_sense sg13_hv_pmos w=8u l=2u ng=2    $ matched to xpair1

* fixed tail and its sense resistor
xtail tail pbias vin vin sg13_hv_pmos w=4u l=2u ng=2   $ two unit sources, 2 uA doubles the release slew of out, Cc holds the integral zero
xrsense tail tail_sense vss rppd w=1u l=7.6u    $ 2 kOhm, 4 mV at the quiescent tail, 20 mV at five times it

* diode loads
xload1 d1 d1 vss vss sg13_hv_nmos w=16u l=4u ng=2   $ W/L 4, long for a 1.5% current match
xload2 d2 d2 vss vss sg13_hv_nmos w=16u l=4u ng=2   $ matched to xload1

* copies of I1 and I2
xcopy1p c1 d1 vss vss sg13_hv_nmos w=48u l=4u ng=6   $ 3 I1, so the PMOS mirror is 1 to 1 and no copy error is multiplied
xcasc1 p1 vbn c1 vss sg13_hv_nmos w=72u l=0.45u ng=18    $ same current density and drain voltage as xoutn, cancels its output conductance
xcopy2p c2 d2 vss vss sg13_hv_nmos w=32u l=4u ng=4   $ 2 I2
xcasc2 p2 vbn c2 vss sg13_hv_nmos w=48u l=0.45u ng=12    $ matched to xcasc1
xdiode1 p1 p1 vin vin sg13_hv_pmos w=24u l=8u ng=3   $ W/L 1, strong inversion: 0.4% current match a finger
xdiode2 p2 p2 vin vin sg13_hv_pmos w=16u l=8u ng=2   $ matched to xdiode1

* subtraction for I1 above I2, fb above ref
xsink1 boost d1 vss vss sg13_hv_nmos w=16u l=4u ng=2      $ sinks I1
xsource2 boost p2 vin vin sg13_hv_pmos w=8u l=8u ng=1     $ sources I2
xsub1 boost boost vin vin sg13_hv_pmos w=80u l=2u ng=5   $ carries I1 - I2, five fingers
xfeed1 tail boost vin vin sg13_hv_pmos w=64u l=2u ng=4   $ four of five fingers, B = 0.8

* subtraction for I2 above I1, fb below ref
xsink2 low d2 vss vss sg13_hv_nmos w=16u l=4u ng=2        $ sinks I2
xsource1 low p1 vin vin sg13_hv_pmos w=8u l=8u ng=1       $ sources I1
xsub2 low low vin vin sg13_hv_pmos w=80u l=2u ng=5       $ carries I2 - I1, five fingers
xfeed2 tail low vin vin sg13_hv_pmos w=64u l=2u ng=4     $ four of five fingers, B = 0.8

* subtraction idle
* Both subtraction diodes idle at about 0.2 uA, so boost and low sit at the
* edge of conduction and the adaptive tail and the gate boost answer within a
* load edge. Without it the load step loses the output at typical and slow_cold.
xidle1 boost nbias vss vss sg13_hv_nmos w=1u l=12u ng=1   $ a sixth of a unit sink
xidle2 low nbias vss vss sg13_hv_nmos w=1u l=12u ng=1     $ matched to xidle1

* cascode bias
xbiasn vbn pbias vin vin sg13_hv_pmos w=2u l=2u ng=1   $ one unit source
xstackn vbn vbn vss vss sg13_hv_nmos w=1u l=5u ng=1    $ long diode puts the NMOS cascode gate near 1.0 V, out reaches 0.35 V at slow_cold
xbiasp vbp nbias vss vss sg13_hv_nmos w=1u l=2u ng=1   $ one unit sink
xstackp vbp vbp vin vin sg13_hv_pmos w=1u l=8u ng=1    $ long diode puts the PMOS cascode gate near vin - 1.3 V

* output stage, gain 1, cascodes biased at 5 I
* Cross-coupled copies add 2 I1 + 2 I2 to both branches, so the cascodes run
* at 5 I for a low Cc input impedance while the integral gain stays at 1.
* Each branch's copy error therefore appears five times against the signal
* I1 - I2, so the copies are long. Keep the NMOS copies at W/L 4, because
* xoutn must stay saturated with cc near 0.2 V during a load step, or the
* amplifier pushes out the wrong way and the output is lost.
xoutp op p1 vin vin sg13_hv_pmos w=24u l=8u ng=3        $ 3 I1
xmixp op p2 vin vin sg13_hv_pmos w=16u l=8u ng=2        $ 2 I2, cancels xmixn at out
xcasp out vbp op vin sg13_hv_pmos w=16u l=0.45u ng=4    $ wide cascode, low saturation voltage up to the 30 uA of full imbalance
xcasn out vbn cc vss sg13_hv_nmos w=120u l=0.45u ng=30   $ current buffer for Cc, weak inversion for a low input impedance
xoutn cc d2 vss vss sg13_hv_nmos w=48u l=4u ng=6        $ 3 I2
xmixn cc d1 vss vss sg13_hv_nmos w=32u l=4u ng=4         $ 2 I1, cancels xmixp at out

* hold out at vin while off
xrunp run run_n vin vin sg13_hv_pmos w=1u l=0.45u ng=1   $ minimum inverter
xrunn run run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ minimum inverter
xhold out run vin vin sg13_hv_pmos w=2u l=0.45u ng=1     $ ties out high while run_n is high

* discharge the inner nodes while off
* With nbias and pbias at 0 V these nodes connect only through devices that
* are off, so the disabled operating point has no DC solution without them.
xshunt1 c1 run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ minimum, off while running
xshunt2 c2 run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ minimum, off while running
xshunt3 cc run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ minimum, off while running
xshunt4 tail run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum, off while running

.ends error_amp
