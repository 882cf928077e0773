Transconductor input offset in the slow range: the input that nulls IP - IN
.include benches/gm_offset_body.inc
.param slow = 1
.end
