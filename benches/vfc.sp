VFC converter: zero input, then -200, -100, +100 and +200 mV
.include spice/vfc.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u
vref vref_s 0 0.9
rref vref_s vref 1k

* INPUT LEVELS, 5 us EACH
vinp inp_s 0 pwl(0 0.9 5u 0.9 5.001u 0.8 10u 0.8 10.001u 0.85 15u 0.85 15.001u 0.95 20u 0.95 20.001u 1.0)
vinn inn_s 0 pwl(0 0.9 5u 0.9 5.001u 1.0 10u 1.0 10.001u 0.95 15u 0.95 15.001u 0.85 20u 0.85 20.001u 0.8)
rinp inp_s inp 10k
rinn inn_s inn 10k
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd})

xdut vdd 0 inp inn iref vref en fout vfc
cfout fout 0 25f

.tran 2n 25u

* PERIODS: first rising edge after each level change discarded, two periods measured
.meas tran z2 when v(fout)={vdd/2} rise=1 td=2.5u
.meas tran z4 when v(fout)={vdd/2} rise=3 td=2.5u
.meas tran m2a when v(fout)={vdd/2} rise=2 td=5u
.meas tran m2b when v(fout)={vdd/2} rise=4 td=5u
.meas tran m1a when v(fout)={vdd/2} rise=2 td=10u
.meas tran m1b when v(fout)={vdd/2} rise=4 td=10u
.meas tran p1a when v(fout)={vdd/2} rise=2 td=15u
.meas tran p1b when v(fout)={vdd/2} rise=4 td=15u
.meas tran p2a when v(fout)={vdd/2} rise=2 td=20u
.meas tran p2b when v(fout)={vdd/2} rise=4 td=20u

* FIGURES
.meas tran f0_mhz param='2e-6/(z4-z2)'
.meas tran fm200 param='2e-6/(m2b-m2a)'
.meas tran fm100 param='2e-6/(m1b-m1a)'
.meas tran fp100 param='2e-6/(p1b-p1a)'
.meas tran fp200 param='2e-6/(p2b-p2a)'
.meas tran sensitivity_mhz_per_v param='(fp200-fm200)/0.4'
.meas tran dev_m100 param='abs(fm100-(fm200+0.25*(fp200-fm200)))'
.meas tran dev_0 param='abs(f0_mhz-(fm200+0.5*(fp200-fm200)))'
.meas tran dev_p100 param='abs(fp100-(fm200+0.75*(fp200-fm200)))'
.meas tran linearity_pct param='100*max(dev_m100,max(dev_0,dev_p100))/abs(fp200-fm200)'
.meas tran idd_avg avg i(vdd) from=2.5u to=5u
.meas tran idd_ua param='-1e6*idd_avg'

.end
