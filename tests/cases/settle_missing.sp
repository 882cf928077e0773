Settling with no signal vector: the run must fail
bsig s 0 v = time > 1u ? 1 - exp(-(time - 1u) / 100n) : 0
rload s 0 1k
.control
tran 1n 3u 0 1n
let t = time

let step_at = 1e-6
let window_end = 3e-6
let final = 1
let band = 0.01
.include benches/measure/settle.inc
echo settle_ns = $&settle_ns
.endc
.end
