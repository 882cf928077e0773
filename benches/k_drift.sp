Sensitivity at 1.6 V and at 1.95 V, at the corner's process and temperature
.include benches/fixture/vfc_dut.inc

* The supply ramps from 1.6 to 1.95 V between 13 and 14 us, with EN following it. Each
* supply sees -200 and +200 mV. The first level is read 5.5 us after EN, which also starts
* the bias, and every later level 2 us after its input or supply step.
vdd vdd 0 pwl(0 1.6 13u 1.6 14u 1.95)
vrefsup refsup 0 1.8
iref refsup iref 10u

vinp inp_s 0 pwl(0 0.8 9u 0.8 9.001u 1.0 20u 1.0 20.001u 0.8)
vinn inn_s 0 pwl(0 1.0 9u 1.0 9.001u 0.8 20u 0.8 20.001u 1.0)
ven en 0 pwl(0 0 0.1u 0 0.101u 1.6 13u 1.6 14u 1.95)

* Steps of at most 1 ns: with 2 ns, single periods came out 2.5 ns short at random.
.tran 1n 26u 0 1n

.meas tran low_m_a when v(fout)=0.8 rise=1 td=5.6u
.meas tran low_m_b when v(fout)=0.8 rise=3 td=5.6u
.meas tran low_p_a when v(fout)=0.8 rise=1 td=11u
.meas tran low_p_b when v(fout)=0.8 rise=3 td=11u
.meas tran high_p_a when v(fout)=0.975 rise=1 td=16u
.meas tran high_p_b when v(fout)=0.975 rise=3 td=16u
.meas tran high_m_a when v(fout)=0.975 rise=1 td=22u
.meas tran high_m_b when v(fout)=0.975 rise=3 td=22u

.meas tran k_low_mhz_per_v param='(2e-6/(low_p_b-low_p_a)-2e-6/(low_m_b-low_m_a))/0.4'
.meas tran k_high_mhz_per_v param='(2e-6/(high_p_b-high_p_a)-2e-6/(high_m_b-high_m_a))/0.4'
.meas tran k_drift_pct_per_v param='100*abs(k_high_mhz_per_v-k_low_mhz_per_v)/(0.5*(k_high_mhz_per_v+k_low_mhz_per_v))/0.35'

.end
