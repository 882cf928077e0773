L = 2 + 4 Vd + 20 Vd^3 MHz, td = -2 ns
.param vdd=1.8 first_read=5.5u second_step=16u level_time=10u settle=1.5u
bf fout 0 v = sin(2 * pi * time * (time < 16u ? 1.04434447e6 : time < 26u ? 1.33964028e6 : time < 36u ? 1.59004911e6 : time < 46u ? 1.81051762e6 : time < 56u ? 2.01612903e6 : time < 66u ? 2.22207649e6 : time < 76u ? 2.44365458e6 : time < 86u ? 2.69626919e6 : 2.99546632e6)) > 0 ? 1.8 : 0
rf fout 0 1k
.tran 0.1n 96u 0 0.1n
.include benches/measure/static_levels.inc
.end
