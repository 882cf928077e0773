.include benches/fixture/vfc_dut.inc

* dwell scales every level's time, as in the converter bench
.param dwell = 1
.param first_read = {5.5u*dwell}
.param second_step = {16u*dwell}
.param level_time = {10u*dwell}
.param settle = {1.5u*dwell}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd})

* INPUT LEVELS
* The first level lasts 16 us, because EN also starts the bias and the level is read 5 us
* after EN; the others last 10 us each, read from 1.5 us after their step.
vd vd 0 pwl(0 -0.2 {16u*dwell} -0.2 {16u*dwell+1n} -0.15
+ {26u*dwell} -0.15 {26u*dwell+1n} -0.1 {36u*dwell} -0.1 {36u*dwell+1n} -0.05
+ {46u*dwell} -0.05 {46u*dwell+1n} 0 {56u*dwell} 0 {56u*dwell+1n} 0.05
+ {66u*dwell} 0.05 {66u*dwell+1n} 0.1 {76u*dwell} 0.1 {76u*dwell+1n} 0.15
+ {86u*dwell} 0.15 {86u*dwell+1n} 0.2)
einp inp_s 0 vol='0.9+v(vd)/2'
einn inn_s 0 vol='0.9-v(vd)/2'

* Steps of at most 1 ns, as in the converter bench
.param max_step = 1n
.tran 1n {96u*dwell} 0 {max_step}

* FIGURES
.include benches/measure/static_levels.inc

