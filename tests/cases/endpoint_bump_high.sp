Bump of 0.002 at x = -0.1 and 0.004 at x = +0.1 on y = 2x: worst 0.5%
bx x 0 v = -0.2 + 0.4 * time / 1u
by y 0 v = 2 * v(x) + 0.002 * exp(-((v(x) + 0.1) / 0.01)^2) + 0.004 * exp(-((v(x) - 0.1) / 0.01)^2)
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
