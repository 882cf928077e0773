Model parameters: delay resistor from its drop while C1 charges
* The blocks of blocks.sp with Q low and VC1 free. C1 is held empty until 3 us, then
* charges at zero input, and the drop across RD1 is averaged while VC1 ramps through 0.45 V.
vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

* fast range; EN is high throughout, so a source holds the range latch's node as a write
* while EN was low would leave it
vrange range 0 0
vlatch xbias.rl 0 0
xbias vdd 0 iref vbn vbnc vbp vbpc vdd range slow fast vbpcf vbpcs vfc_bias
xgm vdd 0 inp inn ioutp ioutn vcm vbn vbnc vbp vbpcf vbpcs slow vfc_gm
xrelax vdd 0 ioutp ioutn vcm vbn vbnc vbp vbpc q qb vdd vc1 vc2 fast vfc_relax

vref vref_s 0 0.9
rref vref_s vref 1k
xcomp1 vdd 0 vc1 vref vbn s vfc_comp
xcomp2 vdd 0 vc2 vref vbn r vfc_comp
xlatch vdd 0 s r 0 latch_q latch_qb latch_fout vfc_latch

cw_vbn vbn 0 10f
cw_vbnc vbnc 0 10f
cw_vbp vbp 0 10f
cw_vbpc vbpc 0 10f
cw_ioutp ioutp 0 10f
cw_ioutn ioutn 0 10f
cw_vcm vcm 0 10f
cw_vc1 vc1 0 10f
cw_vc2 vc2 0 10f
cw_vref vref 0 10f
cw_s s 0 10f
cw_r r 0 10f

* STEERING
* C1 is held by a switch to ground, not by Q high through its discharge switch. Q high
* leaves C2 charging against the rail, and the charge current was still 4% high from
* that during the ramp.
bq q 0 v=0
bqb qb 0 v='v(vdd)'
vhold hold 0 pwl(0 1 3u 1 3.001u 0)
shold vc1 0 hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* INPUT AT ZERO
vinp inp_s 0 0.9
vinn inn_s 0 0.9
rinp inp_s inp 10k
rinn inn_s inn 10k

.control
save v(vc1) v(xrelax.c1t)
tran 1n 3.5u
.include benches/model/series_drop.inc
print vrd
.endc
.end
