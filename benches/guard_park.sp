* guard_park: 3:4 selected at VIN 3.3 V from zero must stay parked
* EN rises at 0.03 us, and vin_guard finds VIN over the 3:4 ceiling by about 0.35 us. The
* figures come from benches/guard_post.py.
.param rsel = 2
.param vin = 3.3
.param iload = 3m

* the ratio stays
.param rnew = {rsel}
.param t_rat = 1
.include macro.inc
.include probes.inc
vinsrc VIN 0 {vin}
ven EN 0 pwl(0 0 0.03u 0 0.0301u {vdd})
gload VOUT 0 VOUT 0 {iload/1.1}
.ic v(VOUT)=0 v(xdut.vdrv)=0
+ v(xdut.t1a)=0 v(xdut.b1a)=0 v(xdut.t2a)=0 v(xdut.b2a)=0 v(xdut.t3a)=0 v(xdut.b3a)=0
+ v(xdut.t1b)=0 v(xdut.b1b)=0 v(xdut.t2b)=0 v(xdut.b2b)=0 v(xdut.t3b)=0 v(xdut.b3b)=0
.control
tran 0.1n 0.8u 0 0.5n

* a run that stopped early gives no figure
let t_last = vecmax(time)
if t_last < 0.799e-6
  echo "guard_park: the run stopped at $&t_last s"
  quit 1
end
write guard_park.raw
.endc
.end
