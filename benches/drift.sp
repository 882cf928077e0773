Zero-input frequency drift about the corner's own supply
.include benches/fixture/vfc_dut.inc

* The supply steps from 50 mV below the corner's supply to 50 mV above it, held inside
* 1.6 to 1.95 V. EN also starts the bias, so the low level is read 5 us after EN and the
* high level 3 us after the step, each over eight periods; dwell scales both, as in the
* converter bench.
.param dwell = 1
.param vlow = {max(vdd - 0.05, 1.6)}
.param vhigh = {min(vdd + 0.05, 1.95)}
vdd vdd 0 pwl(0 {vlow} {10u*dwell} {vlow} {10u*dwell+1u} {vhigh})
vrefsup refsup 0 1.8
iref refsup iref 10u

vinp inp_s 0 0.9
vinn inn_s 0 0.9
ven en 0 pwl(0 0 0.5u 0 0.501u {vlow} {10u*dwell} {vlow} {10u*dwell+1u} {vhigh})

* Steps of at most 1 ns: with 2 ns, single periods came out 2.5 ns short at random.
.tran 1n {20u*dwell} 0 1n

.meas tran low_a when v(fout)={vlow/2} rise=1 td={5.5u*dwell}
.meas tran low_b when v(fout)={vlow/2} rise=9 td={5.5u*dwell}
.meas tran high_a when v(fout)={vhigh/2} rise=1 td={13u*dwell}
.meas tran high_b when v(fout)={vhigh/2} rise=9 td={13u*dwell}
.meas tran f_low_mhz param='8e-6/(low_b-low_a)'
.meas tran f_high_mhz param='8e-6/(high_b-high_a)'
.meas tran f0_drift_pct_per_v param='100*abs(f_high_mhz-f_low_mhz)/(0.5*(f_high_mhz+f_low_mhz))/(vhigh-vlow)'

.end
