VFC converter in the slow range: the vfc bench with RANGE high and 20 us a level
.include benches/vfc_levels.inc
.param slow = 1
.param dwell = 4
.param max_step = 2n
.end
