Range switch: RANGE toggles while converting at full scale, then a 10 us power-down
.include benches/fixture/vfc_dut.inc

* slow = 0 starts in the fast range at +200 mV and asks for the slow range; slow = 1 starts
* in the slow range at -200 mV and asks for the fast range. pace_old and pace_new stretch
* the times to the period of each range.
.param pace_old = {1+3*slow}
.param pace_new = {4-3*slow}
.param range_at = {11u*pace_old}
.param sleep_at = {range_at+6u*pace_old}
.param wake_at = {sleep_at+10u}
.param vd = {0.2-0.4*slow}

vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

vinp inp_s 0 {0.9+vd/2}
vinn inn_s 0 {0.9-vd/2}
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd} {sleep_at} {vdd} {sleep_at+1n} 0 {wake_at} 0 {wake_at+1n} {vdd})

* Steps of at most 1 ns, as in the converter bench
.tran 1n {wake_at+7u*pace_new} 0 1n

* FREQUENCY BEFORE AND AFTER RANGE CHANGES, four periods each
.meas tran before_a when v(fout)={vdd/2} rise=1 td={5.5u*pace_old}
.meas tran before_b when v(fout)={vdd/2} rise=5 td={5.5u*pace_old}
.meas tran after_a when v(fout)={vdd/2} rise=1 td={range_at+0.1u}
.meas tran after_b when v(fout)={vdd/2} rise=5 td={range_at+0.1u}
.meas tran move_pct param='100*abs((before_b-before_a)/(after_b-after_a)-1)'

* AFTER THE WAKE
* The new range's output window is its f0 window widened by 200 mV at the highest K
* (0.5 to 3.5 MHz fast, 0.125 to 0.875 MHz slow), and its wake limit is 5 or 20 us.
.meas tran wake_b when v(fout)={vdd/2} rise=2 td={wake_at+1n}
.meas tran wake_c when v(fout)={vdd/2} rise=3 td={wake_at+1n}
.meas tran f_new_mhz param='1e-6/(wake_c-wake_b)'
.meas tran window_margin_pct param='100*min(f_new_mhz-0.5/pace_new,3.5/pace_new-f_new_mhz)/(3/pace_new)'
.meas tran wake_fraction param='(wake_c-wake_at)/(5u*pace_new)'

.end
