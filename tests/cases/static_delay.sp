f = L / (1 + 2 td L), L = 2 + 4 Vd MHz, td = 5 ns
.param vdd=1.8 first_read=5.5u second_step=16u level_time=10u settle=1.5u
bf fout 0 v = sin(2 * pi * time * (time < 16u ? 1.18577075e6 : time < 26u ? 1.38067061e6 : time < 36u ? 1.57480315e6 : time < 46u ? 1.76817289e6 : time < 56u ? 1.96078431e6 : time < 66u ? 2.15264188e6 : time < 76u ? 2.34375e6 : time < 86u ? 2.53411306e6 : 2.72373541e6)) > 0 ? 1.8 : 0
rf fout 0 1k
.tran 0.1n 96u 0 0.1n
.include benches/measure/static_levels.inc
.end
