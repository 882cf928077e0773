Model parameters: threshold and delay of the comparator and latch
* VC1 is driven: first a ramp at the zero-input slope {slope} (V/s) for the delay, then,
* after EN has cleared the latch, a slow ramp for the static threshold. The comparators,
* latch and the switches of vfc_relax carry their converter loads.
vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

* fast range; EN is high throughout, so a source holds the range latch's node as a write
* while EN was low would leave it
vrange range 0 0
vlatch xbias.rl 0 0
xbias vdd 0 iref vbn vbnc vbp vbpc vdd range slow fast vbpcf vbpcs vfc_bias
xgm vdd 0 inp inn ioutp ioutn vcm vbn vbnc vbp vbpcf vbpcs slow vfc_gm
xrelax vdd 0 ioutp ioutn vcm vbn vbnc vbp vbpc q qb en vc1 vc2 fast vfc_relax
xcomp1 vdd 0 vc1 vref vbn s vfc_comp
xcomp2 vdd 0 vc2 vref vbn r vfc_comp
xlatch vdd 0 s r en q qb fout vfc_latch
cfout fout 0 25f

vref vref_s 0 0.9
rref vref_s vref 1k
vinp inp 0 0.9
vinn inn 0 0.9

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
cw_q q 0 10f
cw_qb qb 0 10f
cw_en en 0 10f

* VC1 DRIVE
vc1 vc1 0 pwl(0 0 2u 0 {2u + 1.2/slope} 1.2 4u 1.2 4.01u 0.8 6u 0.8 26u 1.0)
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd} 4.2u {vdd} 4.201u 0 4.5u 0 4.501u {vdd})

.control
save v(vdd) v(vc1) v(s) v(q)
tran 1n 26u

let fast_start = 1.9e-6
let slow_start = 6e-6
let slow_end = 26e-6
let slow_low = 0.8
let slow_high = 1.0
.include benches/measure/threshold_delay.inc
print vth td
.endc
.end
