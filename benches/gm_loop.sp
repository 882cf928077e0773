Tail loop: 10% step of the 2Is replica current, response of IP + IN

.include benches/fixture/gm_load.inc

vinp inp_s 0 0.9
vinn inn_s 0 0.9
rinp inp_s inp 10k
rinn inn_s inn 10k

* The replica carries half of 2Is into VCM, so 0.46 uA into VCM is a 10% step of it.
istep 0 vcm pwl(0 0 2u 0 2.001u 0.46u)

.control
save i(vap) i(van) v(vcm)
tran 0.5n 5u 0 0.5n
let t = time
let n = length(t) - 1
if t[n] lt 4.99e-6
  echo gm_loop: transient stopped early
  quit 1
end

let isum = -(i(vap) + i(van))
let before = mean(isum * (t gt 1.8e-6) * (t lt 2e-6)) / mean((t gt 1.8e-6) * (t lt 2e-6))
let after = mean(isum * (t gt 4.6e-6)) / mean(t gt 4.6e-6)
let change = after - before
if abs(change) lt 0.3e-6
  echo gm_loop: the step did not move IP + IN
  quit 1
end

* overshoot beyond the final value, in percent of the change
let excess = (isum - after) * (t gt 2e-6) / change
let overshoot_pct = 100 * vecmax(excess)
let sig = isum
let step_at = 2e-6
let window_end = 5e-6
let final = after
let band = 0.02 * abs(change)
.include benches/measure/settle.inc
let change_pct = 100 * change / before

echo change_pct = $&change_pct
echo overshoot_pct = $&overshoot_pct
echo settle_ns = $&settle_ns
.endc

.end
