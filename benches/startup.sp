Start-up: IREF and EN rise together at zero input
.include benches/fixture/vfc_dut.inc

vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref pwl(0 0 0.1u 0 0.101u 10u)

vinp inp_s 0 0.9
vinn inn_s 0 0.9
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd})

.control
save v(fout) v(xdut.vbp) v(xdut.vc1) v(vdd)
tran 2n 9u
let t = time
let n = length(t) - 1
if t[n] lt 8.99e-6
  echo startup: transient stopped early
  quit 1
end

* start-up and frequency
let vh = v(vdd)[n] / 2
meas tran edge2 when v(fout)=$&vh rise=2 td=0.1u
meas tran e5 when v(fout)=$&vh rise=5 td=0.1u
meas tran e7 when v(fout)=$&vh rise=7 td=0.1u
let startup_us = (edge2 - 0.1e-6) * 1e6
let f0_mhz = 2e-6 / (e7 - e5)

* VBP within 1 mV of its end value
let sig = v(xdut.vbp)
let step_at = 0.1e-6
let window_end = 9e-6
let final = mean(sig * (t gt 8e-6)) / mean(t gt 8e-6)
let band = 1e-3
.include benches/measure/settle.inc
let vbp_settle_us = settle_ns / 1000

echo startup_us = $&startup_us
echo f0_mhz = $&f0_mhz
echo vbp_settle_us = $&vbp_settle_us

* WAVEFORMS TO 3 us FOR THE DATASHEET
* One point every 5 ns, the last time step at or before each mark.
let points = 601
let time_us = vector(points)
let vbp_v = vector(points)
let vc1_v = vector(points)
let fout_v = vector(points)
let k = 0
while k lt points
  let index = floor(0.5 + length(t) * mean(t le (k * 5e-9 + 1e-12))) - 1
  let time_us[k] = 1e6 * t[index]
  let vbp_v[k] = v(xdut.vbp)[index]
  let vc1_v[k] = v(xdut.vc1)[index]
  let fout_v[k] = v(fout)[index]
  let k = k + 1
end
setscale time_us
set wr_vecnames
set wr_singlescale
wrdata startup_waves.txt vbp_v vc1_v fout_v
.endc

.end
