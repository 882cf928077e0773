VFC converter: nine settled levels from -200 to +200 mV, for the static linearity
.include benches/vfc_static_levels.inc
.end
