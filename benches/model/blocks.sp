Model parameters: transconductor, charge path and capacitance at VC1
* vfc_gm with its bias and the vfc_relax input as load, as in the converter. Q low steers
* the charge current into C1, whose node is held at half the threshold by vc1, so i(vc1)
* is the charge current. The wire loads are those of the top level.
vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

* fast range; EN is high throughout, so a source holds the range latch's node as a write
* while EN was low would leave it
vrange range 0 0
vlatch xbias.rl 0 0
xbias vdd 0 iref vbn vbnc vbp vbpc vdd range slow fast vbpcf vbpcs vfc_bias
xgm vdd 0 inp inn gp gn vcm vbn vbnc vbp vbpcf vbpcs slow vfc_gm
vap gp ip 0
van gn in 0
xrelax vdd 0 ip in vcm vbn vbnc vbp vbpc q qb vdd vc1 vc2 fast vfc_relax

vref vref_s 0 0.9
rref vref_s vref 1k
xcomp1 vdd 0 vc1 vref vbn s vfc_comp
xcomp2 vdd 0 vc2 vref vbn r vfc_comp
xlatch vdd 0 s r 0 latch_q latch_qb latch_fout vfc_latch

cw_vbn vbn 0 10f
cw_vbnc vbnc 0 10f
cw_vbp vbp 0 10f
cw_vbpc vbpc 0 10f
cw_ioutp gp 0 10f
cw_ioutn gn 0 10f
cw_vcm vcm 0 10f
cw_vc1 vc1 0 10f
cw_vc2 vc2 0 10f
cw_vref vref 0 10f
cw_s s 0 10f
cw_r r 0 10f

* STEERING
* sel = 0: Q low, C1 charging; sel = 1: Q high, C1 idle and held by its discharge switch
vsel sel 0 dc 0
bq q 0 v='v(vdd)*v(sel)'
bqb qb 0 v='v(vdd)*(1-v(sel))'
vc1 vc1 0 dc 0.45 ac 1

* INPUT: ZERO, -200 mV, +200 mV, 3 us EACH
vd vd 0 pwl(0 0 3u 0 3.001u -0.2 6u -0.2 6.001u 0.2 9u 0.2)
einp inp_s 0 vol='0.9+v(vd)/2'
einn inn_s 0 vol='0.9-v(vd)/2'
rinp inp_s inp 10k
rinn inn_s inn 10k

.control
save i(vap) i(van) i(vc1) v(vd)
tran 10n 9u

* differential and sum currents into IOUTP and IOUTN, charge current into C1
let id = i(van) - i(vap)
let isum = -(i(vap) + i(van))
meas tran id_0 avg id from=2u to=3u
meas tran id_m200 avg id from=5u to=6u
meas tran id_p200 avg id from=8u to=9u
meas tran isum_0 avg isum from=2u to=3u
meas tran ichg_0 avg i(vc1) from=2u to=3u
meas tran ichg_m200 avg i(vc1) from=5u to=6u
meas tran ichg_p200 avg i(vc1) from=8u to=9u
print id_0 id_m200 id_p200 isum_0 ichg_0 ichg_m200 ichg_p200

* capacitance at VC1 with C1 idle, at zero input
* RD1 in series lowers the reading by (2 pi f RD1 C1)^2, about 0.2% at 1 MHz.
alter vsel dc = 1
ac lin 1 1meg 1meg
.include benches/measure/capacitance.inc

print c_vc1
.endc
.end
