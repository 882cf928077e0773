no delay, L = 2 + 4 Vd MHz with 0.02 MHz more at +150 mV
.param vdd=1.8 first_read=5.5u second_step=16u level_time=10u settle=1.5u
bf fout 0 v = sin(2 * pi * time * (time < 16u ? 1.2e6 : time < 26u ? 1.4e6 : time < 36u ? 1.6e6 : time < 46u ? 1.8e6 : time < 56u ? 2e6 : time < 66u ? 2.2e6 : time < 76u ? 2.4e6 : time < 86u ? 2.62e6 : 2.8e6)) > 0 ? 1.8 : 0
rf fout 0 1k
.tran 0.1n 96u 0 0.1n
.include benches/measure/static_levels.inc
.end
