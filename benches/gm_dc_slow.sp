Transconductor transfer over +-200 mV in the slow range, quasi-static ramp
.include benches/gm_dc_body.inc
.param slow = 1
.end
