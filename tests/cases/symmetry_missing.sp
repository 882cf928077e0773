no deviation curve: the figures must not be printed
v1 a 0 0
r1 a 0 1k
.control
op
.include benches/measure/symmetry.inc
echo bow_pct = $&bow_pct
echo s_pct = $&s_pct
.endc
.end
