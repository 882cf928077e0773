Capacitance with an operating point in place of the ac analysis: the run must fail
vc1 vc1 0 dc 0.45 ac 1
c1 vc1 0 2.7p
r1 vc1 0 2k
.control
op
.include benches/measure/capacitance.inc
let c_pf = c_vc1 * 1e12
echo c_pf = $&c_pf
.endc
.end
