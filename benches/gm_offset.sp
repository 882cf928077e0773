Transconductor input offset: the input that nulls IP - IN
.include benches/gm_offset_body.inc
.end
