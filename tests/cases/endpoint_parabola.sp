y = x + 0.05 x^2 over +-0.2: worst deviation 0.002 at x = 0, 0.5% of the 0.4 span
bx x 0 v = -0.2 + 0.4 * time / 1u
by y 0 v = v(x) + 0.05 * v(x) * v(x)
rx x 0 1k
ry y 0 1k
.control
tran 1n 1u 0 1n
let x = v(x)
let y = v(y)
let n = length(x) - 1
let span = x gt -1
let x_first = x[0]
let x_last = x[n]
let y_first = y[0]
let y_last = y[n]
.include benches/measure/endpoint.inc
echo nonlinearity_pct = $&nonlinearity_pct
echo slope = $&slope
.endc
.end
