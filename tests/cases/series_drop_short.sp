Drop across a series resistor with a ramp that stops below 0.6 V: the run must fail
ichg 0 vc1 pwl(0 0 1u 0 1.001u 10u 1.1u 10u 1.1001u 0)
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
