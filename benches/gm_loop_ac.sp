Tail loop gain: crossover and phase margin, broken at the gate of MTV

.include benches/fixture/gm_load.inc

vinp inp_s 0 0.9
vinn inn_s 0 0.9
rinp inp_s inp 10k
rinn inn_s inn 10k

.control
ac dec 50 100 1g
let loop_return = v(vcm)
let loop_forward = v(vcm_gm)
.include benches/measure/loopgain.inc
echo dc_gain_db = $&dc_gain_db
echo crossover_mhz = $&crossover_mhz
echo phase_margin_deg = $&phase_margin_deg
.endc

.end
