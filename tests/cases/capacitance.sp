Capacitance of 2.7 pF in parallel with 2 kOhm at 1 MHz
vc1 vc1 0 dc 0.45 ac 1
c1 vc1 0 2.7p
r1 vc1 0 2k
.control
ac lin 1 1meg 1meg
.include benches/measure/capacitance.inc
let c_pf = c_vc1 * 1e12
echo c_pf = $&c_pf
.endc
.end
