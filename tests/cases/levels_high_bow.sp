FOUT at 2.0, 1.2, 1.6, 2.5 and 2.8 MHz: 4.0 MHz/V, +100 mV off the line by 0.1 MHz, 6.25%
.param vdd=1.8 dwell=1
bf fout 0 v = sin(2 * pi * time * (time < 8u ? 2.0e6 : time < 13u ? 1.2e6 : time < 18u ? 1.6e6 : time < 23u ? 2.5e6 : 2.8e6)) > 0 ? 1.8 : 0
rf fout 0 1k
.tran 0.1n 28u 0 0.1n
.include benches/measure/levels.inc
.end
