* bow_pct and s_pct: the largest even part (a bow, from halves that differ) and the largest
* odd part (an S, as the transconductor's cubic) of a deviation curve. Needs vector dev_pct,
* sampled at inputs symmetric about zero in rising order.
let last = length(dev_pct) - 1
let even_pct = dev_pct
let odd_pct = dev_pct
let k = 0
while k le last
  let even_pct[k] = (dev_pct[k] + dev_pct[last - k]) / 2
  let odd_pct[k] = (dev_pct[k] - dev_pct[last - k]) / 2
  let k = k + 1
end
let bow_pct = vecmax(abs(even_pct))
let s_pct = vecmax(abs(odd_pct))
