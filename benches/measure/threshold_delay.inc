* Comparator threshold and delay from a driven VC1. The deck sets fast_start (a fast ramp
* through 0.6 and 1.0 V begins after it), and the slow ramp from slow_low at slow_start to
* slow_high at slow_end. Needs v(vdd), v(vc1), v(s) and v(q).
let half = v(vdd)[0] / 2

* static threshold: S rises on the slow ramp
meas tran t_trip when v(s)=$&half rise=1 td=$&slow_start
let vth = slow_low + (t_trip - slow_start) * (slow_high - slow_low) / (slow_end - slow_start)

* delay: from the fast ramp's crossing of vth to Q at half supply
meas tran t_a when v(vc1)=0.6 rise=1 td=$&fast_start
meas tran t_b when v(vc1)=1.0 rise=1 td=$&fast_start
meas tran t_q when v(q)=$&half rise=1 td=$&fast_start
let t_vth = t_a + (vth - 0.6) * (t_b - t_a) / 0.4
let td = t_q - t_vth
