.include benches/fixture/gm_load.inc

* DIFFERENTIAL INPUT ABOUT 0.9 V
* A slow ramp from the unique zero-input state, in place of a DC sweep: DC sweeps fell
* to a second solution, the latched cross-coupled pair, at single points.
vd vd 0 pwl(0 0 2u 0 4u -0.2 14u -0.2 214u 0.2)
einp inp_s 0 vol='0.9+v(vd)/2'
einn inn_s 0 vol='0.9-v(vd)/2'
rinp inp_s inp 10k
rinn inn_s inn 10k

* TAIL UNIT REPLICA
* A copy of one fixed tail unit of the set in use, with its gate and drain driven to TB and
* S, gives the unit's Vdsat; the core's own devices are renamed once it is extracted.
.param tail_w = {20-10*slow}
.param tail_l = {2+2*slow}
.csparam slow = {slow}
ertb rtb 0 vol='(1-slow)*v(xgm.tb)+slow*v(xgm.tbs)'
ers rs 0 vol='(1-slow)*v(xgm.s)+slow*v(xgm.ss)'
xrtail rs rtb 0 0 sky130_fd_pr__nfet_01v8 L={tail_l} W={tail_w} nf=1 ad={0.29*tail_w} as={0.29*tail_w}
+ pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)} nrd={0.29/tail_w} nrs={0.29/tail_w} sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(vd) i(vap) i(van) v(gp) v(gn) @m.xrtail.msky130_fd_pr__nfet_01v8[vdsat]
if slow > 0.5
  save v(xgm.ss) v(xgm.das) v(xgm.dcs) v(xgm.gas) v(xgm.gbs)
else
  save v(xgm.s) v(xgm.da) v(xgm.dc) v(xgm.ga) v(xgm.gb)
end
tran 20n 214u 0 20n

* nodes of the set in use
if slow > 0.5
  let s = v(xgm.ss)
  let da = v(xgm.das)
  let dc = v(xgm.dcs)
  let ga = v(xgm.gas)
  let gb = v(xgm.gbs)
else
  let s = v(xgm.s)
  let da = v(xgm.da)
  let dc = v(xgm.dc)
  let ga = v(xgm.ga)
  let gb = v(xgm.gb)
end
let t = time
let n = length(t) - 1
if t[n] lt 213.99e-6
  echo gm_dc: ramp stopped early
  quit 1
end

* endpoint line and worst deviation over the ramp
let x = v(vd)
let y = i(vap) - i(van)
let span = (t ge 14e-6)
let x_first = -0.2
let x_last = 0.2
let y_first = mean(y * (t ge 13.9e-6) * (t le 14e-6)) / mean((t ge 13.9e-6) * (t le 14e-6))
let y_last = y[n]
.include benches/measure/endpoint.inc
let gm_ua_per_v = 1e6 * abs(slope)

* operating point at zero input, before the ramp
let zero = (t ge 1.8e-6) * (t le 2e-6)
let count = mean(zero)
let s_v = mean(s * zero) / count
let vds1_mv = 1000 * mean((dc - s) * zero) / count
let vds1_match_mv = 1000 * mean((da - dc) * zero) / count
let isum_ua = -1e6 * mean((i(vap) + i(van)) * zero) / count
let margin = s - @m.xrtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_mv = 1000 * vecmin(margin + 10 * (1 - span))

* room above the splitters' drains at full scale: M2A's drain IOUTP against M3A's drain GB
* at +200 mV, and M2B's drain IOUTN against GA at -200 mV
let start = floor(0.5 + length(t) * mean(t le 14e-6)) - 1
let ioutp_fs_v = v(gp)[n]
let gb_fs_v = gb[n]
let room_p_mv = 1000 * (v(gp)[n] - gb[n])
let room_n_mv = 1000 * (v(gn)[start] - ga[start])

echo nonlinearity_pct = $&nonlinearity_pct
echo gm_ua_per_v = $&gm_ua_per_v
echo s_v = $&s_v
echo vds1_mv = $&vds1_mv
echo vds1_match_mv = $&vds1_match_mv
echo tail_margin_mv = $&tail_margin_mv
echo isum_ua = $&isum_ua
echo ioutp_fs_v = $&ioutp_fs_v
echo gb_fs_v = $&gb_fs_v
echo room_p_mv = $&room_p_mv
echo room_n_mv = $&room_n_mv

* DEVIATION CURVE FOR THE DATASHEET
* Each point is the last time step at or before its 5 mV mark. The mark is moved 1 ns on,
* so rounding of the time scale cannot drop the end of the ramp.
let deviation_pct = 100 * (y - line) / abs(y_last - y_first)
let points = 81
let vd_mv = vector(points)
let dev_pct = vector(points)
let k = 0
while k lt points
  let index = floor(0.5 + length(t) * mean(t le (14e-6 + k * 2.5e-6 + 1e-9))) - 1
  let vd_mv[k] = 1000 * x[index]
  let dev_pct[k] = deviation_pct[index]
  let k = k + 1
end
setscale vd_mv
set wr_vecnames
wrdata gm_dc_deviation.txt dev_pct

* the bow, from unequal halves, against the S of the cubic
.include benches/measure/symmetry.inc
echo bow_pct = $&bow_pct
echo s_pct = $&s_pct
.endc

