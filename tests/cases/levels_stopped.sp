FOUT stops after 12 us: the figures must not be printed
.param vdd=1.8
bf fout 0 v = sin(2 * pi * time * (time < 5u ? 2.0e6 : time < 10u ? 1.2e6 : time < 15u ? 1.6e6 : time < 20u ? 2.5e6 : 2.8e6)) > 0 && time < 12u ? 1.8 : 0
rf fout 0 1k
.tran 0.1n 25u 0 0.1n
.include benches/measure/levels.inc
.end
