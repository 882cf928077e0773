Wake at full-scale input: +200 mV applied through a 10 us power-down
.include benches/fixture/vfc_dut.inc

vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

vinp inp_s 0 1.0
vinn inn_s 0 0.8
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd} 3u {vdd} 3.001u 0 13u 0 13.001u {vdd})

* The starved input device (M1B) must carry current again after the wake: in the latched
* state of the cross-coupled pair its drain sits at S.
.control
save v(fout) v(vdd) v(xdut.xgm.db) v(xdut.xgm.s)
tran 2n 22u
let t = time
let n = length(t) - 1
if t[n] lt 21.99e-6
  echo wake_p: transient stopped early
  quit 1
end
let vh = v(vdd)[n] / 2
meas tran e5 when v(fout)=$&vh rise=5 td=13.001u
meas tran e7 when v(fout)=$&vh rise=7 td=13.001u
let f_mhz = 2e-6 / (e7 - e5)
let late = t gt 21e-6
let vds_starved_mv = 1000 * mean((v(xdut.xgm.db) - v(xdut.xgm.s)) * late) / mean(late)
echo f_mhz = $&f_mhz
echo vds_starved_mv = $&vds_starved_mv
.endc

.end
