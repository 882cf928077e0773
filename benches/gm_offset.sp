Transconductor input offset: the input that nulls IP - IN

vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

vd vd 0 0
einp inp_s 0 vol='0.9+v(vd)/2'
einn inn_s 0 vol='0.9-v(vd)/2'
rinp inp_s inp 10k
rinn inn_s inn 10k

xbias vdd 0 iref vbn vbnc vbp vbpc vfc_bias
xgm vdd 0 inp inn gp gn vcm vbn vbnc vbp vbpc vfc_gm
vap gp ip 0
van gn in 0
xrelax vdd 0 ip in vcm vbn vbnc vbp vbpc 0 vdd 0 vc1 vc2 vfc_relax

* A null outside +-40 mV leaves the measure failed, so the run gives no figure.
.dc vd -0.04 0.04 0.0005
.meas dc offset_v find v(vd) when i(vap)=i(van)
.meas dc offset_mv param='1000*offset_v'

.end
