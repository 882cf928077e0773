.include benches/fixture/vfc_dut.inc

* dwell scales every level's time; 2 reads each level twice as long after its step, to show
* that the default readings are settled
.param dwell = 1

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u

* INPUT LEVELS
* EN also starts the bias, so the zero level lasts 8 us and is read 5 us after EN; the
* later levels last 5 us each
vinp inp_s 0 pwl(0 0.9 {8u*dwell} 0.9 {8u*dwell+1n} 0.8 {13u*dwell} 0.8 {13u*dwell+1n} 0.85
+ {18u*dwell} 0.85 {18u*dwell+1n} 0.95 {23u*dwell} 0.95 {23u*dwell+1n} 1.0)
vinn inn_s 0 pwl(0 0.9 {8u*dwell} 0.9 {8u*dwell+1n} 1.0 {13u*dwell} 1.0 {13u*dwell+1n} 0.95
+ {18u*dwell} 0.95 {18u*dwell+1n} 0.85 {23u*dwell} 0.85 {23u*dwell+1n} 0.8)
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd})

* Steps of at most 1 ns: with 2 ns, single periods came out 2.5 ns short at random in the
* fast range. The slow range's periods are four times longer and take 2 ns.
.param max_step = 1n
.tran 1n {28u*dwell} 0 {max_step}

* FIGURES
.include benches/measure/levels.inc
.meas tran idd_avg avg i(vdd) from={5.5u*dwell} to={8u*dwell}
.meas tran idd_ua param='-1e6*idd_avg'

