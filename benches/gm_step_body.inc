.include benches/fixture/gm_load.inc

* pace stretches the steps' times for the slow range, whose limit is four times longer
.param pace = 1
.csparam pace = {pace}

* -200 to +200 mV at 2 us, common mode 0.9 to 0.95 V at 3 us, 1 ns edges, times scaled by pace
vinp inp_s 0 pwl(0 0.8 {2u*pace} 0.8 {2u*pace+1n} 1.0 {3u*pace} 1.0 {3u*pace+1n} 1.05)
vinn inn_s 0 pwl(0 1.0 {2u*pace} 1.0 {2u*pace+1n} 0.8 {3u*pace} 0.8 {3u*pace+1n} 0.85)
rinp inp_s inp 10k
rinn inn_s inn 10k

.control
save i(vap) i(van)
let stop = 4e-6 * pace
let stepsize = 0.5e-9 * pace
tran $&stepsize $&stop 0 $&stepsize
let t = time
let idiff = i(vap) - i(van)
let n = length(t) - 1
if t[n] lt 0.9975 * stop
  echo gm_step: transient stopped early
  quit 1
end

* band: 1% of the differential full-scale step
let us = 1e-6 * pace
let before = mean(idiff * (t gt 1.8 * us) * (t lt 2 * us)) / mean((t gt 1.8 * us) * (t lt 2 * us))
let after = mean(idiff * (t gt 2.8 * us) * (t lt 3 * us)) / mean((t gt 2.8 * us) * (t lt 3 * us))
let band = 0.01 * abs(after - before)

* differential step
let sig = idiff
let step_at = 2 * us
let window_end = 3 * us
let final = after
.include benches/measure/settle.inc
let settle_diff_ns = settle_ns

* common-mode step, IP and IN each
let step_at = 3 * us
let window_end = 4 * us
let sig = i(vap)
let final = mean(sig * (t gt 3.8 * us)) / mean(t gt 3.8 * us)
.include benches/measure/settle.inc
let settle_ip_ns = settle_ns
let sig = i(van)
let final = mean(sig * (t gt 3.8 * us)) / mean(t gt 3.8 * us)
.include benches/measure/settle.inc
let settle_cm_ns = max(settle_ip_ns, settle_ns)
let settle_ns = max(settle_diff_ns, settle_cm_ns)
let step_ua = 1e6 * abs(after - before)

echo step_ua = $&step_ua
echo settle_diff_ns = $&settle_diff_ns
echo settle_cm_ns = $&settle_cm_ns
echo settle_ns = $&settle_ns
.endc
