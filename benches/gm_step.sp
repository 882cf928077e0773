Transconductor settling: full-scale differential step, then a 50 mV common-mode step

.include benches/fixture/gm_load.inc

* -200 to +200 mV at 2 us, common mode 0.9 to 0.95 V at 3 us, 1 ns edges
vinp inp_s 0 pwl(0 0.8 2u 0.8 2.001u 1.0 3u 1.0 3.001u 1.05)
vinn inn_s 0 pwl(0 1.0 2u 1.0 2.001u 0.8 3u 0.8 3.001u 0.85)
rinp inp_s inp 10k
rinn inn_s inn 10k

.control
save i(vap) i(van)
tran 0.5n 4u 0 0.5n
let t = time
let idiff = i(vap) - i(van)
let n = length(t) - 1
if t[n] lt 3.99e-6
  echo gm_step: transient stopped early
  quit 1
end

* band: 1% of the differential full-scale step
let before = mean(idiff * (t gt 1.8e-6) * (t lt 2e-6)) / mean((t gt 1.8e-6) * (t lt 2e-6))
let after = mean(idiff * (t gt 2.8e-6) * (t lt 3e-6)) / mean((t gt 2.8e-6) * (t lt 3e-6))
let band = 0.01 * abs(after - before)

* differential step
let sig = idiff
let step_at = 2e-6
let window_end = 3e-6
let final = after
.include benches/measure/settle.inc
let settle_diff_ns = settle_ns

* common-mode step, IP and IN each
let step_at = 3e-6
let window_end = 4e-6
let sig = i(vap)
let final = mean(sig * (t gt 3.8e-6)) / mean(t gt 3.8e-6)
.include benches/measure/settle.inc
let settle_ip_ns = settle_ns
let sig = i(van)
let final = mean(sig * (t gt 3.8e-6)) / mean(t gt 3.8e-6)
.include benches/measure/settle.inc
let settle_cm_ns = max(settle_ip_ns, settle_ns)
let settle_ns = max(settle_diff_ns, settle_cm_ns)
let step_ua = 1e6 * abs(after - before)

echo step_ua = $&step_ua
echo settle_diff_ns = $&settle_diff_ns
echo settle_cm_ns = $&settle_cm_ns
echo settle_ns = $&settle_ns
.endc

.end
