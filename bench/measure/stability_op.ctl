* operating point of the stability benches
* take the operating point from a 100 us start-up
* Plain op and its stepping can settle the enable logic and the soft-start
* switch in a state that does not regulate, so the transient op is used alone.
optran 0 0 0 100n 100u 0
op
let vout_dc = v(vout)
echo "vout_dc_v = $&vout_dc"
set vout_dc = "$&vout_dc"
