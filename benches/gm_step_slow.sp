Transconductor settling in the slow range: full-scale differential step, then a 50 mV common-mode step
.include benches/gm_step_body.inc
.param slow = 1
.param pace = 2
.end
