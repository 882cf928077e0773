Transconductor settling: full-scale differential step, then a 50 mV common-mode step
.include benches/gm_step_body.inc
.end
