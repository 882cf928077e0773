dev = -0.2 (u - u^3) at u = -1 to 1 in 81 points: no bow, S 0.077 at u = 1/sqrt(3)
v1 a 0 0
r1 a 0 1k
.control
op
let u = (vector(81) - 40) / 40
let dev_pct = -0.2 * (u - u * u * u)
.include benches/measure/symmetry.inc
echo bow_pct = $&bow_pct
echo s_pct = $&s_pct
.endc
.end
