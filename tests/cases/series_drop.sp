Drop across 2.5 kOhm in series with 2.5 pF, 250 fF at the near node, 10 uA and a kick
* Expected 2.5k * 10u * 2.5p / 2.75p = 22.727 mV. The kick of 1 mA for 1 ns and back
* lifts VC1 above 0.6 V at release and adds no charge.
ichg 0 vc1 pwl(0 0 1u 0 1.001u 10u)
ikick 0 vc1 pwl(0 0 1u 0 1.0001u 1m 1.001u 1m 1.0011u -1m 1.002u -1m 1.0021u 0)
cp vc1 0 250f
xrelax vc1 relax

.subckt relax vc1
rd1 vc1 c1t 2.5k
c1 c1t 0 2.5p
.ends

.control
tran 0.1n 1.3u
.include benches/model/series_drop.inc
print vrd
.endc
.end
