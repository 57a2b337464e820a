* powerdown: current with EN low after the discharge, and the plates through the discharge
* pdcase 0 is 2:1 at VIN 3.3 V with EN falling at 0.1 us, and i_pd_ua is the mean VIN and VDD
* current over 0.5 to 0.7 us. pdcase 1 parks 3:4 at 0.5 us and drops EN at 0.6 us, and pdcase 2
* changes RATIO in the same edge as EN. vnode_min_v is the lowest plate from the first change on.
.param rsel = 0
.param vin = 3.3
.param iload = 0
.param pdcase = 0
.param rnew = {pdcase == 1 ? 3 : pdcase == 2 ? 0 : rsel}
.param t_rat = {pdcase == 0 ? 1 : pdcase == 1 ? 0.5u : 0.6u}
.param t_off = {pdcase == 0 ? 0.1u : 0.6u}
.param t_end = {pdcase == 0 ? 0.7u : 1.05u}
.csparam p_t_off = {t_off}
.csparam p_t_rat = {t_rat}
.csparam p_t_end = {t_end}
.include macro.inc
.include steady.inc
vinsrc VIN 0 {vin}

* EN low through the first strobe, high, low at t_off
ven EN 0 pwl(0 0 15n 0 15.1n {vdd} {t_off} {vdd} {t_off+0.1n} 0)
gload VOUT 0 VOUT 0 {iload/1.1}
.save v(VOUT) i(vinsrc) i(vdd) v(xdut.pre) v(xdut.r34a) v(xdut.r34b) v(xdut.dis1) v(xdut.dis2) v(EN) v(RATIO0) v(RATIO1) v(xdut.t1a) v(xdut.b1a) v(xdut.t2a) v(xdut.b2a)
+ v(xdut.t3a) v(xdut.b3a) v(xdut.t1b) v(xdut.b1b) v(xdut.t2b) v(xdut.b2b) v(xdut.t3b) v(xdut.b3b)
.control
tran 0.1n $&p_t_end 0 0.5n

* a run that stopped early gives no figure
let t_last = vecmax(time)
if t_last < p_t_end*0.999
  echo "powerdown: the run stopped at $&t_last s"
  quit 1
end
let i_tot = -i(vinsrc) - i(vdd)
let ta = p_t_end - 0.2e-6
let tb = p_t_end
meas tran i_pd avg i_tot from=$&ta to=$&tb
meas tran i_vin avg i(vinsrc) from=$&ta to=$&tb

* from the first change, after the stage's last toggle
let t0 = p_t_off
if p_t_rat < p_t_off
  let t0 = p_t_rat
end
meas tran v1 min v(xdut.t1a) from=$&t0 to=$&tb
meas tran v2 min v(xdut.b1a) from=$&t0 to=$&tb
meas tran v3 min v(xdut.t2a) from=$&t0 to=$&tb
meas tran v4 min v(xdut.b2a) from=$&t0 to=$&tb
meas tran v5 min v(xdut.t3a) from=$&t0 to=$&tb
meas tran v6 min v(xdut.b3a) from=$&t0 to=$&tb
meas tran v7 min v(xdut.t1b) from=$&t0 to=$&tb
meas tran v8 min v(xdut.b1b) from=$&t0 to=$&tb
meas tran v9 min v(xdut.t2b) from=$&t0 to=$&tb
meas tran v10 min v(xdut.b2b) from=$&t0 to=$&tb
meas tran v11 min v(xdut.t3b) from=$&t0 to=$&tb
meas tran v12 min v(xdut.b3b) from=$&t0 to=$&tb
let vn = vector(12)
let vn[0] = v1
let vn[1] = v2
let vn[2] = v3
let vn[3] = v4
let vn[4] = v5
let vn[5] = v6
let vn[6] = v7
let vn[7] = v8
let vn[8] = v9
let vn[9] = v10
let vn[10] = v11
let vn[11] = v12
let vnode_min_v = vecmin(vn)
meas tran r34a_at_off find v(xdut.r34a) at=$&p_t_off
meas tran r34b_at_off find v(xdut.r34b) at=$&p_t_off
let i_pd_ua = i_pd*1e6
let i_vin_ua = -i_vin*1e6
echo "i_pd_ua = $&i_pd_ua"
echo "i_vin_ua = $&i_vin_ua"
echo "vnode_min_v = $&vnode_min_v"
echo "r34a_at_off_v = $&r34a_at_off"
echo "r34b_at_off_v = $&r34b_at_off"
write powerdown.raw
.endc
.end
