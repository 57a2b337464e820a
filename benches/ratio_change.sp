* ratio_change: VOUT through a ratio change at 3 mA, 4:3 to 2:1 at VIN 2.5 V
* RATIO changes at 0.4 us. t_good_us is 1000 when PGOOD has not risen again by the end.
.param rsel = 1
.param vin = 2.5
.param iload = 3m
.param rnew = 0
.param t_rat = 0.4u
.csparam p_vdd = {vdd}
.include macro.inc
.include steady.inc
vinsrc VIN 0 {vin}

* EN low through the first strobe, which resets the logic
ven EN 0 pwl(0 0 15n 0 15.1n {vdd})
gload VOUT 0 VOUT 0 {iload/1.1}
.save v(VOUT) v(xdut.pre) v(PGOOD) v(RATIO0) v(RATIO1) v(xdut.rst_n) v(xdut.dis1) v(xdut.dis2) v(xdut.fire)
+ v(xdut.t1a) v(xdut.b1a) v(xdut.t2a) v(xdut.b2a) v(xdut.t3a) v(xdut.b3a) v(xdut.t1b) v(xdut.b1b) v(xdut.t2b)
+ v(xdut.b2b) v(xdut.t3b) v(xdut.b3b) i(vinsrc)
.control
tran 0.1n 1.3u 0 0.5n

* a run that stopped early gives no figure
let t_last = vecmax(time)
if t_last < 1.299e-6
  echo "ratio_change: the run stopped at $&t_last s"
  quit 1
end
let half = p_vdd/2
meas tran vout_min min v(VOUT) from=0.4u to=1.3u
meas tran vout_end avg v(VOUT) from=1.2u to=1.3u
let t_good = -1
meas tran t_good when v(PGOOD)=$&half rise=1 td=0.4u
let t_good_us = 1000
if t_good > 0.4e-6
  let t_good_us = (t_good - 0.4e-6)*1e6
end
echo "vout_min_v = $&vout_min"
echo "vout_end_v = $&vout_end"
echo "t_good_us = $&t_good_us"
write ratio_change.raw
.endc
.end
