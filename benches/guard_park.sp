* guard_park: 3:4 selected at VIN 3.3 V stays parked (design review DR-10), every capacitor at 0 V
* EN rises at 0.03 us; vin_guard decides by about 0.35 us that VIN is above the 3:4 ceiling and
* the sequencer parks the stage (no switching, no precharge, PGOOD low). Run to 0.8 us.
* Printed by guard_post.py from the raw file: vdev_max_v (largest |Vgs|, |Vgd|, |Vds| of the 42
* power switches), vnode_max_v and vnode_min_v (plates), switch_ons (switch turn-ons seen after
* EN: 0 when parked), pgood_max_v (highest PGOOD), pre_end_v (PRE at the end).
.param rsel = 2
.param vin = 3.3
.param iload = 3m
* the ratio stays (macro.inc: RATIO pins rsel until t_rat, then rnew)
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
* a run that stopped early (a rejected time step) gives no figure
let t_last = vecmax(time)
if t_last < 0.799e-6
  echo "guard_park: the run stopped at $&t_last s"
  quit 1
end
write guard_park.raw
.endc
.end
