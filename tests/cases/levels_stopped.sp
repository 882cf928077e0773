FOUT stops after 10 us: the figures must not be printed
.param vdd=1.8 dwell=1
bf fout 0 v = sin(2 * pi * time * (time < 8u ? 2.0e6 : time < 13u ? 1.2e6 : time < 18u ? 1.6e6 : time < 23u ? 2.5e6 : 2.8e6)) > 0 && time < 10u ? 1.8 : 0
rf fout 0 1k
.tran 0.1n 28u 0 0.1n
.include benches/measure/levels.inc
.end
