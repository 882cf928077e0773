Transconductor DC transfer over +-200 mV
* vfc_gm with its bias and the vfc_relax input diodes as load

vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

* DIFFERENTIAL INPUT ABOUT 0.9 V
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

.control
save all @m.xgm.xmtf1.msky130_fd_pr__nfet_01v8[vdsat]
dc vd -0.2 0.2 0.005
let idiff = i(vap) - i(van)
let n = length(idiff) - 1
if n < 80
  echo gm_dc: sweep incomplete
  quit 1
end

* endpoint line and worst deviation
let line = idiff[0] + (idiff[n] - idiff[0]) * (v(vd) - v(vd)[0]) / (v(vd)[n] - v(vd)[0])
let dev = abs(idiff - line)
let nonlinearity_pct = 100 * vecmax(dev) / abs(idiff[n] - idiff[0])
let gm_ua_per_v = 1e6 * abs(idiff[n] - idiff[0]) / (v(vd)[n] - v(vd)[0])

* operating point at zero input
let mid = n / 2
let s_v = v(xgm.s)[mid]
let vds1_mv = 1000 * (v(xgm.dc)[mid] - v(xgm.s)[mid])
let vds1_match_mv = 1000 * (v(xgm.da)[mid] - v(xgm.dc)[mid])
let vdsat = @m.xgm.xmtf1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_mv = 1000 * vecmin(v(xgm.s) - vdsat)
let isum_ua = -1e6 * (i(vap)[mid] + i(van)[mid])

echo nonlinearity_pct = $&nonlinearity_pct
echo gm_ua_per_v = $&gm_ua_per_v
echo s_v = $&s_v
echo vds1_mv = $&vds1_mv
echo vds1_match_mv = $&vds1_match_mv
echo tail_margin_mv = $&tail_margin_mv
echo isum_ua = $&isum_ua
.endc

.end
