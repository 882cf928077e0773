Transconductor input offset in the slow range: the input that nulls IP - IN
.include benches/fixture/gm_load.inc
.param slow = 1

* A DC sweep would lose the range latch's initial condition, so the input ramps up and back
* down in time. Both nulls lag the ramp by the same delay, which their mean removes.
vd vd 0 pwl(0 -0.04 2u -0.04 22u 0.04 24u 0.04 44u -0.04)
einp inp_s 0 vol='0.9+v(vd)/2'
einn inn_s 0 vol='0.9-v(vd)/2'
rinp inp_s inp 10k
rinn inn_s inn 10k

.tran 20n 44u 0 20n
.meas tran null_up find v(vd) when i(vap)=i(van) cross=1
.meas tran null_down find v(vd) when i(vap)=i(van) cross=2
.meas tran offset_mv param='500*(null_up+null_down)'
.meas tran range_v find v(slow) at=1u

.end
