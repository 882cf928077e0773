Model comparison: the converter on transistors at zero, -200 and +200 mV
.include benches/fixture/vfc_dut.inc

vdd vdd 0 {vdd}
vrefsup refsup 0 1.8
iref refsup iref 10u
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd})

* INPUT LEVELS, 5 us EACH
vinp inp_s 0 pwl(0 0.9 5u 0.9 5.001u 0.8 10u 0.8 10.001u 1.0)
vinn inn_s 0 pwl(0 0.9 5u 0.9 5.001u 1.0 10u 1.0 10.001u 0.8)

.control
save v(vdd) v(fout)
tran 2n 15u
let half = v(vdd)[0] / 2

* at each level the first rising edge after 1 us is discarded, then three periods
meas tran z_a when v(fout)=$&half rise=1 td=2u
meas tran z_b when v(fout)=$&half rise=4 td=2u
meas tran m_a when v(fout)=$&half rise=1 td=6u
meas tran m_b when v(fout)=$&half rise=4 td=6u
meas tran p_a when v(fout)=$&half rise=1 td=11u
meas tran p_b when v(fout)=$&half rise=4 td=11u
let f_0 = 3 / (z_b - z_a)
let f_m200 = 3 / (m_b - m_a)
let f_p200 = 3 / (p_b - p_a)
print f_m200 f_0 f_p200
.endc
.end
