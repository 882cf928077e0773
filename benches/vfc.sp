VFC converter: zero input, then -200, -100, +100 and +200 mV
.include benches/fixture/vfc_dut.inc

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

* INPUT LEVELS, 5 us EACH
vinp inp_s 0 pwl(0 0.9 5u 0.9 5.001u 0.8 10u 0.8 10.001u 0.85 15u 0.85 15.001u 0.95 20u 0.95 20.001u 1.0)
vinn inn_s 0 pwl(0 0.9 5u 0.9 5.001u 1.0 10u 1.0 10.001u 0.95 15u 0.95 15.001u 0.85 20u 0.85 20.001u 0.8)
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd})

.tran 2n 25u

* FIGURES
.include benches/measure/levels.inc
.meas tran idd_avg avg i(vdd) from=2.5u to=5u
.meas tran idd_ua param='-1e6*idd_avg'

.end
