Restart: EN falls in mid-period, rises 1 us later, and the first full period is compared with f0
.include benches/fixture/vfc_dut.inc

vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

vinp inp_s 0 0.9
vinn inn_s 0 0.9
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd} 4.1u {vdd} 4.101u 0 5.1u 0 5.101u {vdd})

.tran 2n 8u

* f0 before the power-down, and where in its period EN fell
.meas tran before_a when v(fout)={vdd/2} rise=1 td=2u
.meas tran before_b when v(fout)={vdd/2} rise=3 td=2u
.meas tran f0_mhz param='2e-6/(before_b-before_a)'
.meas tran last_rise when v(fout)={vdd/2} rise=last from=0 to=4.1u
.meas tran fall_phase param='(4.1e-6-last_rise)*f0_mhz*1e6'

* first full period after EN rises
.meas tran after_a when v(fout)={vdd/2} rise=1 td=5.1u
.meas tran after_b when v(fout)={vdd/2} rise=2 td=5.1u
.meas tran first_period_ns param='1e9*(after_b-after_a)'
.meas tran restart_error_pct param='100*abs((after_b-after_a)*f0_mhz*1e6-1)'

.end
