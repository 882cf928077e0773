* Converter figures from FOUT at nine levels, -200 to +200 mV in 50 mV steps. The deck sets
* first_read (when the first level is read), second_step (when the second level starts),
* level_time and settle: level k starts at second_step + (k - 2) level_time and is read
* from settle after its start. Each level is timed over eight periods.
.meas tran a_m200 when v(fout)={vdd/2} rise=1 td={first_read}
.meas tran b_m200 when v(fout)={vdd/2} rise=9 td={first_read}
.meas tran a_m150 when v(fout)={vdd/2} rise=1 td={second_step+settle}
.meas tran b_m150 when v(fout)={vdd/2} rise=9 td={second_step+settle}
.meas tran a_m100 when v(fout)={vdd/2} rise=1 td={second_step+1*level_time+settle}
.meas tran b_m100 when v(fout)={vdd/2} rise=9 td={second_step+1*level_time+settle}
.meas tran a_m050 when v(fout)={vdd/2} rise=1 td={second_step+2*level_time+settle}
.meas tran b_m050 when v(fout)={vdd/2} rise=9 td={second_step+2*level_time+settle}
.meas tran a_0 when v(fout)={vdd/2} rise=1 td={second_step+3*level_time+settle}
.meas tran b_0 when v(fout)={vdd/2} rise=9 td={second_step+3*level_time+settle}
.meas tran a_p050 when v(fout)={vdd/2} rise=1 td={second_step+4*level_time+settle}
.meas tran b_p050 when v(fout)={vdd/2} rise=9 td={second_step+4*level_time+settle}
.meas tran a_p100 when v(fout)={vdd/2} rise=1 td={second_step+5*level_time+settle}
.meas tran b_p100 when v(fout)={vdd/2} rise=9 td={second_step+5*level_time+settle}
.meas tran a_p150 when v(fout)={vdd/2} rise=1 td={second_step+6*level_time+settle}
.meas tran b_p150 when v(fout)={vdd/2} rise=9 td={second_step+6*level_time+settle}
.meas tran a_p200 when v(fout)={vdd/2} rise=1 td={second_step+7*level_time+settle}
.meas tran b_p200 when v(fout)={vdd/2} rise=9 td={second_step+7*level_time+settle}

* FREQUENCIES (MHz)
.meas tran fm200 param='8e-6/(b_m200-a_m200)'
.meas tran fm150 param='8e-6/(b_m150-a_m150)'
.meas tran fm100 param='8e-6/(b_m100-a_m100)'
.meas tran fm050 param='8e-6/(b_m050-a_m050)'
.meas tran f0_mhz param='8e-6/(b_0-a_0)'
.meas tran fp050 param='8e-6/(b_p050-a_p050)'
.meas tran fp100 param='8e-6/(b_p100-a_p100)'
.meas tran fp150 param='8e-6/(b_p150-a_p150)'
.meas tran fp200 param='8e-6/(b_p200-a_p200)'

* DEVIATION FROM THE ENDPOINT LINE
.meas tran dev_m150 param='abs(fm150-(fm200+0.125*(fp200-fm200)))'
.meas tran dev_m100 param='abs(fm100-(fm200+0.25*(fp200-fm200)))'
.meas tran dev_m050 param='abs(fm050-(fm200+0.375*(fp200-fm200)))'
.meas tran dev_0 param='abs(f0_mhz-(fm200+0.5*(fp200-fm200)))'
.meas tran dev_p050 param='abs(fp050-(fm200+0.625*(fp200-fm200)))'
.meas tran dev_p100 param='abs(fp100-(fm200+0.75*(fp200-fm200)))'
.meas tran dev_p150 param='abs(fp150-(fm200+0.875*(fp200-fm200)))'
.meas tran linearity_pct param='100*max(dev_m150,max(dev_m100,max(dev_m050,max(dev_0,max(dev_p050,max(dev_p100,dev_p150))))))/abs(fp200-fm200)'
.meas tran sensitivity_mhz_per_v param='(fp200-fm200)/0.4'

* RESIDUAL DELAY
* With f = L / (1 + 2 td L) and L linear in the input, 1/f - 2 td is the reciprocal of a
* straight line. The td that makes it so at the ends and the middle is exact for that law
* and for any odd bend of L, as the transconductor's cubic.
.meas tran delay_ns param='500*(2/(fm200*fp200)-(1/f0_mhz)*(1/fm200+1/fp200))/(1/fm200+1/fp200-2/f0_mhz)'
