* wakeup: enable to VOUT within 5 % at a resistive load, 4:3, VIN 1.7 V, 3 mA (params rsel, vin, iload)
* Every capacitor at 0 V; EN rises at 0.03 us (after the first strobe, which resets the logic).
* t_settle_us is the last entry of VOUT into 1.045-1.155 V, counted from EN. It stands only if
* VOUT stays in the band from that entry to the end of the run and the run goes on >= 1 us
* after the precharge path is last turned off (second review of the plan, case 3: a stage that never starts must not pass on precharge alone);
* otherwise the figure is 1000 us, a failing value. vout_peak_v is the highest VOUT after EN
* (case 1: precharge must not overdrive VOUT at high VIN).
.param rsel = 1
.param vin = 1.7
.param iload = 3m
* the ratio stays (macro.inc: RATIO pins rsel until t_rat, then rnew)
.param rnew = {rsel}
.param t_rat = 1
* run length: 2.1 us at 3:4 (a wake-up on switching alone, RV-12: 1.95 us in run R), 1.9 us in
* the other ratios (the precharge path last off at 0.77 us at 4:3, VIN 1.7 V, ss_cold: a hand
* run of this deck, sixth session; >= 1 us must remain)
.param t_end = {rsel == 2 ? 2.1u : 1.9u}
.csparam p_vdd = {vdd}
.csparam p_tend = {t_end}
.include macro.inc
vinsrc VIN 0 {vin}
ven EN 0 pwl(0 0 0.03u 0 0.0301u {vdd})
gload VOUT 0 VOUT 0 {iload/1.1}
.ic v(VOUT)=0 v(xdut.vdrv)=0
+ v(xdut.t1a)=0 v(xdut.b1a)=0 v(xdut.t2a)=0 v(xdut.b2a)=0 v(xdut.t3a)=0 v(xdut.b3a)=0
+ v(xdut.t1b)=0 v(xdut.b1b)=0 v(xdut.t2b)=0 v(xdut.b2b)=0 v(xdut.t3b)=0 v(xdut.b3b)=0
.control
save v(VOUT) v(xdut.pre) v(PGOOD)
tran 0.1n $&p_tend 0 0.5n
* a run that stopped early (a rejected time step) gives no figure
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
* last entry of VOUT into the band: the last rise of inb_w, which is 1 while VOUT is in the band,
* 0 before EN, and forced to 1 in the last 1 ns, so that a rise always exists (no measure can
* fail): VOUT out of the band at the end puts the entry at the end, which the checks below fail
let inb = (v(VOUT) ge 1.045) * (v(VOUT) le 1.155)
let inb_w = inb*(time gt 0.03e-6)*(time lt tm1) + (time ge tm1)
meas tran t_in when inb_w=0.5 rise=last
* the precharge path's last turn-off: pre_w is PRE, forced high before EN and low in the last
* 1 ns, so that a fall always exists (PRE still on at the end puts it at the end)
let pre_w = v(xdut.pre)*(time lt tm1) + p_vdd*(time le 0.03e-6)
meas tran t_pre_off when pre_w=$&half fall=last
meas tran pre_end find v(xdut.pre) at=$&tm2
let t_settle = (t_in - 0.03e-6)*1e6
* VOUT must stay in the band from t_in to the end
meas tran v_after_max max v(VOUT) from=$&t_in to=$&tend
meas tran v_after_min min v(VOUT) from=$&t_in to=$&tend
let tm10 = tend - 10e-9
if t_in > tm10
  echo "wakeup: VOUT out of the band at the end"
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
echo "t_settle_us = $&t_settle"
echo "vout_peak_v = $&vout_peak"
echo "t_pre_off_us = $&t_pre_off_us"
.endc
.end
