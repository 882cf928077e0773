Two-pole loop, 60 dB at DC, poles at 1 kHz and 1 MHz: crosses at 786 kHz with 51.9 degrees
vinj ret fwd dc 0 ac 1
e1 a 0 fwd 0 -1000
r1 a b 1k
c1 b 0 159.155n
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 159.155p
e3 ret 0 d 0 1
.control
ac dec 200 10 100meg
let loop_return = v(ret)
let loop_forward = v(fwd)
.include benches/measure/loopgain.inc
echo dc_gain_db = $&dc_gain_db
echo crossover_mhz = $&crossover_mhz
echo phase_margin_deg = $&phase_margin_deg
.endc
.end
