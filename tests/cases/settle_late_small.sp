Large excursion at 1.2 us, small one at 1.6 us: the later one sets 600 ns
bsig s 0 v = (time > 1.19u && time < 1.21u) ? 1.5 : ((time > 1.59u && time < 1.6u) ? 1.02 : 1)
rload s 0 1k
.control
tran 1n 3u 0 1n
let t = time
let sig = v(s)
let step_at = 1e-6
let window_end = 3e-6
let final = 1
let band = 0.01
.include benches/measure/settle.inc
echo settle_ns = $&settle_ns
.endc
.end
