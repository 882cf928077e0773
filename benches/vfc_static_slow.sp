VFC converter in the slow range: nine settled levels from -200 to +200 mV, RANGE high
.include benches/vfc_static_levels.inc
.param slow = 1
.param dwell = 4
.param max_step = 2n
.end
