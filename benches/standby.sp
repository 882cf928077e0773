Standby: the converter runs for 5 us, then EN is held low for 20 us
.include benches/fixture/vfc_dut.inc

vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

vinp inp_s 0 0.9
vinn inn_s 0 0.9
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd} 5u {vdd} 5.001u 0)

* The supply current is a transient average: an operating point can settle the latch and
* the floating comparator nodes where a real power-down would not leave them.
.tran 5n 25u

.meas tran idd_avg avg i(vdd) from=20u to=25u
.meas tran standby_ua param='-1e6*idd_avg'
.meas tran iref_pin_v avg v(iref) from=20u to=25u
.meas tran vcm_v find v(xdut.vcm) at=25u
.meas tran fout_v find v(fout) at=25u

.end
