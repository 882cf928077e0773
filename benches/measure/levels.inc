* Converter figures from FOUT: zero input until 8 us, then -200, -100, +100 and +200 mV for
* 5 us each, every time scaled by the deck's dwell. The zero level is read from 5.5 us and
* each later level from 1.5 us after its step, two periods each.
.meas tran z2 when v(fout)={vdd/2} rise=1 td={5.5u*dwell}
.meas tran z4 when v(fout)={vdd/2} rise=3 td={5.5u*dwell}
.meas tran m2a when v(fout)={vdd/2} rise=1 td={9.5u*dwell}
.meas tran m2b when v(fout)={vdd/2} rise=3 td={9.5u*dwell}
.meas tran m1a when v(fout)={vdd/2} rise=1 td={14.5u*dwell}
.meas tran m1b when v(fout)={vdd/2} rise=3 td={14.5u*dwell}
.meas tran p1a when v(fout)={vdd/2} rise=1 td={19.5u*dwell}
.meas tran p1b when v(fout)={vdd/2} rise=3 td={19.5u*dwell}
.meas tran p2a when v(fout)={vdd/2} rise=1 td={24.5u*dwell}
.meas tran p2b when v(fout)={vdd/2} rise=3 td={24.5u*dwell}

* FREQUENCIES (MHz) AND FIGURES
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
