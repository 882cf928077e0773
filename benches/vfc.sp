VFC converter: zero input, then -200, -100, +100 and +200 mV
.include benches/vfc_levels.inc
.end
