Transconductor transfer over +-200 mV, quasi-static ramp
.include benches/gm_dc_body.inc
.end
