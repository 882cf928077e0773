dev = 0.1 u^2 + 0.3 u^3 - 0.1 at u = -1 to 1 in 81 points: bow 0.1, S 0.3
v1 a 0 0
r1 a 0 1k
.control
op
let u = (vector(81) - 40) / 40
let dev_pct = 0.1 * u * u + 0.3 * u * u * u - 0.1
.include benches/measure/symmetry.inc
echo bow_pct = $&bow_pct
echo s_pct = $&s_pct
.endc
.end
