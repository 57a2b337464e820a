* wakeup: enable to VOUT within 5 % at a 3 mA current sink, 4:3, VIN 1.7 V
* Every capacitor starts at 0 V and EN rises at 0.03 us. t_settle_us is the last entry of VOUT
* into 1.045 to 1.155 V. It takes the failing value 1000 unless VOUT stays in the band over the
* last 0.5 us (25 strobes) and the run goes on 1 us or more after the precharge path last turns off.
.param rsel = 1
.param vin = 1.7
.param iload = 3m

* the ratio stays
.param rnew = {rsel}
.param t_rat = 1

* 2.1 us at 3:4, which starts on switching alone
.param t_end = {rsel == 2 ? 2.1u : 1.9u}
.csparam p_vdd = {vdd}
.csparam p_tend = {t_end}
.include macro.inc
vinsrc VIN 0 {vin}
ven EN 0 pwl(0 0 0.03u 0 0.0301u {vdd})
* the sink draws iload above about 0.2 V and falls to zero toward 0 V
bload VOUT 0 i={iload}*(1-exp(-max(v(VOUT),0)/0.04))
.ic v(VOUT)=0 v(xdut.vdrv)=0
+ v(xdut.t1a)=0 v(xdut.b1a)=0 v(xdut.t2a)=0 v(xdut.b2a)=0 v(xdut.t3a)=0 v(xdut.b3a)=0
+ v(xdut.t1b)=0 v(xdut.b1b)=0 v(xdut.t2b)=0 v(xdut.b2b)=0 v(xdut.t3b)=0 v(xdut.b3b)=0
.control
save v(VOUT) v(xdut.pre) v(PGOOD)
tran 0.1n $&p_tend 0 0.5n

* a run that stopped early gives no figure
let t_last = vecmax(time)
let tend = p_tend
let tm1 = tend - 1e-9
let tm2 = tend - 2e-9
if t_last < tm1
  echo "wakeup: the run stopped at $&t_last s"
  quit 1
end
let half = p_vdd/2
meas tran vout_peak max v(VOUT) from=0.03u to=$&tend

* the valley under regulation, over the last 0.5 us (the precharge is off by then)
let tv = tend - 0.5e-6
meas tran vout_valley min v(VOUT) from=$&tv to=$&tend

* last band entry, forced to exist so that no measure can fail
let inb = (v(VOUT) ge 1.045) * (v(VOUT) le 1.155)
let inb_w = inb*(time gt 0.03e-6)*(time lt tm1) + (time ge tm1)
meas tran t_in when inb_w=0.5 rise=last

* last precharge turn-off, likewise forced
let pre_w = v(xdut.pre)*(time lt tm1) + p_vdd*(time le 0.03e-6)
meas tran t_pre_off when pre_w=$&half fall=last
meas tran pre_end find v(xdut.pre) at=$&tm2
let t_settle = (t_in - 0.03e-6)*1e6

* VOUT must stay in the band after its entry
meas tran v_after_max max v(VOUT) from=$&t_in to=$&tend
meas tran v_after_min min v(VOUT) from=$&t_in to=$&tend
if t_in > tv
  echo "wakeup: VOUT not held in the band over the last 0.5 us"
  let t_settle = 1000
end
if v_after_max > 1.155
  echo "wakeup: VOUT above the band after its last entry"
  let t_settle = 1000
end
if v_after_min < 1.045
  echo "wakeup: VOUT below the band after its last entry"
  let t_settle = 1000
end
if pre_end > half
  echo "wakeup: precharge still on at the end of the run"
  let t_settle = 1000
end
if tend - t_pre_off < 1e-6
  echo "wakeup: precharge ends less than 1 us before the run ends"
  let t_settle = 1000
end
let t_pre_off_us = t_pre_off*1e6
write wakeup.raw v(VOUT) v(PGOOD) v(xdut.pre)
echo "t_settle_us = $&t_settle"
echo "vout_peak_v = $&vout_peak"
echo "vout_valley_v = $&vout_valley"
echo "t_pre_off_us = $&t_pre_off_us"
.endc
.end
