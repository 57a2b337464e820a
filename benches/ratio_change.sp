* ratio_change: VOUT through a ratio change at 3 mA, 4:3 to 2:1 at VIN 2.5 V (design review DR-11)
* From steady state by .ic in 4:3; the RATIO pins change at 0.4 us (the stage runs from about 0.33 us). The sequencer restarts: the
* stage parks, the precharge path (fired by the comparator) holds VOUT through the discharge
* (DIS1, DIS2: 0.2 us), vin_guard decides the new ceiling (0.32 us), and the stage starts in 2:1.
* Printed: vout_min_v, the lowest VOUT from the change to the end (>= 1.0 V); t_good_us, the time
* from the change to PGOOD high again (1000 when PGOOD has not risen by the end: a failing value
* for any row on it); vout_end_v, the mean VOUT over the last 0.1 us.
.param rsel = 1
.param vin = 2.5
.param iload = 3m
.param rnew = 0
.param t_rat = 0.4u
.csparam p_vdd = {vdd}
.include macro.inc
.include steady.inc
vinsrc VIN 0 {vin}
* EN low through the first strobe (10 ns): the logic takes its reset from EN at a CLK edge
ven EN 0 pwl(0 0 15n 0 15.1n {vdd})
gload VOUT 0 VOUT 0 {iload/1.1}
.save v(VOUT) v(xdut.pre) v(PGOOD) v(RATIO0) v(RATIO1) v(xdut.rst_n) v(xdut.dis1) v(xdut.dis2) v(xdut.fire)
+ v(xdut.t1a) v(xdut.b1a) v(xdut.t2a) v(xdut.b2a) v(xdut.t3a) v(xdut.b3a) v(xdut.t1b) v(xdut.b1b) v(xdut.t2b)
+ v(xdut.b2b) v(xdut.t3b) v(xdut.b3b) i(vinsrc)
.control
tran 0.1n 1.3u 0 0.5n
* a run that stopped early (a rejected time step) gives no figure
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
