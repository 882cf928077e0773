Start-up at full-scale input: IREF and EN rise together with +200 mV applied
.include benches/fixture/vfc_dut.inc

vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref pwl(0 0 0.1u 0 0.101u 10u)

vinp inp_s 0 1.0
vinn inn_s 0 0.8
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd})

* The starved input device (M1B) must still carry current: in the latched state of the
* cross-coupled pair its drain sits at S.
.control
save v(fout) v(vdd) v(xdut.xgm.db) v(xdut.xgm.s)
tran 2n 9u
let t = time
let n = length(t) - 1
if t[n] lt 8.99e-6
  echo startup_p: transient stopped early
  quit 1
end
let vh = v(vdd)[n] / 2
meas tran e5 when v(fout)=$&vh rise=5 td=0.1u
meas tran e7 when v(fout)=$&vh rise=7 td=0.1u
let f_mhz = 2e-6 / (e7 - e5)
let late = t gt 8e-6
let vds_starved_mv = 1000 * mean((v(xdut.xgm.db) - v(xdut.xgm.s)) * late) / mean(late)
echo f_mhz = $&f_mhz
echo vds_starved_mv = $&vds_starved_mv
.endc

.end
