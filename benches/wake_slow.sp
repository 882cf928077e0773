Wake in the slow range: the converter runs, powers down for 10 us with IREF flowing, and EN rises again
.include benches/fixture/vfc_dut.inc
.param slow = 1

vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

vinp inp_s 0 0.9
vinn inn_s 0 0.9
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd} 12u {vdd} 12.001u 0 22u 0 22.001u {vdd})

.control
save v(fout) v(vdd) v(xdut.vcm) v(xdut.slow)
tran 4n 52u 0 4n
let t = time
let n = length(t) - 1
if t[n] lt 51.99e-6
  echo wake_slow: transient stopped early
  quit 1
end

* VCM and the latched range just before EN rises, and FOUT edges after it
let vh = v(vdd)[n] / 2
meas tran vcm_asleep_v find v(xdut.vcm) at=21.99u
meas tran range_v find v(xdut.slow) at=21.99u
meas tran edge2 when v(fout)=$&vh rise=2 td=22.001u
meas tran e5 when v(fout)=$&vh rise=5 td=22.001u
meas tran e7 when v(fout)=$&vh rise=7 td=22.001u
let wake_us = (edge2 - 22.001e-6) * 1e6
let f0_mhz = 2e-6 / (e7 - e5)

echo vcm_asleep_v = $&vcm_asleep_v
echo range_v = $&range_v
echo wake_us = $&wake_us
echo f0_mhz = $&f0_mhz
.endc

.end
