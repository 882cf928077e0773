Comparator threshold and delay with Q falling instead of rising: the run must fail
* fast ramp at 4 V/us from 2 us crosses 0.913 V at 2.22825 us, Q rises 5 ns later;
* the slow ramp, 0.8 V at 6 us to 1.0 V at 26 us, crosses it at 17.3 us
vdd vdd 0 1.8
vc1 vc1 0 pwl(0 0 2u 0 2.3u 1.2 4u 1.2 4.01u 0.8 6u 0.8 26u 1.0)
vs s 0 pwl(0 0 2.2283u 0 2.2284u 1.8 4.02u 1.8 4.03u 0 17.3u 0 17.3001u 1.8)
vq q 0 pwl(0 1.8 2.2332u 1.8 2.2333u 0)
.control
tran 1n 26u
let fast_start = 1.9e-6
let slow_start = 6e-6
let slow_end = 26e-6
let slow_low = 0.8
let slow_high = 1.0
.include benches/measure/threshold_delay.inc
echo vth = $&vth
let td_ns = td * 1e9
echo td_ns = $&td_ns
.endc
.end
