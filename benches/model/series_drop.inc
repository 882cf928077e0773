* Mean drop across RD1 while VC1 ramps from 0.3 to 0.6 V, around the 0.45 V at which
* blocks.sp takes ichg_0. Needs v(vc1) and v(xrelax.c1t).
* The last rising crossings are taken, so that a kick of VC1 at release cannot open the
* window.
let drop = v(vc1) - v(xrelax.c1t)
meas tran t_low when v(vc1)=0.3 rise=last
meas tran t_high when v(vc1)=0.6 rise=last
meas tran vrd avg drop from=$&t_low to=$&t_high
