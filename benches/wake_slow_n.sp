Wake in the slow range at full-scale input: -200 mV applied through a 10 us power-down
.include benches/fixture/vfc_dut.inc
.param slow = 1

vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

vinp inp_s 0 0.8
vinn inn_s 0 1.0
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd} 12u {vdd} 12.001u 0 22u 0 22.001u {vdd})

* The slow set's starved input device (M1AS) must carry current again after the wake: in the
* latched state of its cross-coupled pair its drain sits at SS.
.control
save v(fout) v(vdd) v(xdut.xgm.das) v(xdut.xgm.ss)
tran 4n 62u 0 4n
let t = time
let n = length(t) - 1
if t[n] lt 61.99e-6
  echo wake_slow_n: transient stopped early
  quit 1
end
let vh = v(vdd)[n] / 2
meas tran e5 when v(fout)=$&vh rise=5 td=22.001u
meas tran e7 when v(fout)=$&vh rise=7 td=22.001u
let f_mhz = 2e-6 / (e7 - e5)
let late = t gt 60e-6
let vds_starved_mv = 1000 * mean((v(xdut.xgm.das) - v(xdut.xgm.ss)) * late) / mean(late)
echo f_mhz = $&f_mhz
echo vds_starved_mv = $&vds_starved_mv
.endc

.end
