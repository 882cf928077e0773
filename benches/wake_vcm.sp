Wake with VCM forced to a rail at the start of a 10 us power-down
.include benches/fixture/vfc_dut.inc

.param vcm_start = 0
vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

vinp inp_s 0 0.9
vinn inn_s 0 0.9
ven en 0 pwl(0 0 10u 0 10.001u {vdd})

* The operating point holds VCM at vcm_start with EN low; the transient then lets go.
.ic v(xdut.vcm)={vcm_start}

.control
save v(fout) v(vdd) v(xdut.vcm)
tran 2n 16u
let t = time
let n = length(t) - 1
if t[n] lt 15.99e-6
  echo wake_vcm: transient stopped early
  quit 1
end

let vh = v(vdd)[n] / 2
meas tran vcm_asleep_v find v(xdut.vcm) at=9.99u
meas tran edge2 when v(fout)=$&vh rise=2 td=10.001u
meas tran e5 when v(fout)=$&vh rise=5 td=10.001u
meas tran e7 when v(fout)=$&vh rise=7 td=10.001u
let wake_us = (edge2 - 10.001e-6) * 1e6
let f0_mhz = 2e-6 / (e7 - e5)

echo vcm_asleep_v = $&vcm_asleep_v
echo wake_us = $&wake_us
echo f0_mhz = $&f0_mhz
.endc

.end
