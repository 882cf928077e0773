* Loop gain from a series voltage injection: t = -loop_return / loop_forward over an ac analysis, with
* loop_forward on the high-impedance side of the source. Needs complex vectors loop_return and loop_forward.
* A loop that never crosses 0 dB leaves the measure failed and prints no figure.
let t = -loop_return / loop_forward
let t_db = db(t)
let t_phase = 180 / pi * cph(t)
let dc_gain_db = t_db[0]
meas ac crossover_hz when t_db=0 fall=1
meas ac phase_at_crossover find t_phase at=crossover_hz
let crossover_mhz = crossover_hz / 1e6
let phase_margin_deg = 180 + phase_at_crossover
