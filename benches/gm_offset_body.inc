.include benches/fixture/gm_load.inc

vd vd 0 0
einp inp_s 0 vol='0.9+v(vd)/2'
einn inn_s 0 vol='0.9-v(vd)/2'
rinp inp_s inp 10k
rinn inn_s inn 10k

* A null outside +-40 mV leaves the measure failed, so the run gives no figure.
.dc vd -0.04 0.04 0.0005
.meas dc offset_v find v(vd) when i(vap)=i(van)
.meas dc offset_mv param='1000*offset_v'

* the latched range, 0 in the fast range and VDD in the slow range
.meas dc range_v find v(slow) at=0

