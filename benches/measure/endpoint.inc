* nonlinearity_pct: worst deviation of y from the line through (x_first, y_first) and
* (x_last, y_last), over the points where span is 1, in percent of y_last - y_first.
* Needs vectors x, y and span and those four scalars.
let line = y_first + (y_last - y_first) * (x - x_first) / (x_last - x_first)
let nonlinearity_pct = 100 * vecmax(abs(y - line) * span) / abs(y_last - y_first)
let slope = (y_last - y_first) / (x_last - x_first)
