* converter: regulation, ripple, efficiency and input power at ratio rsel, VIN vin, load iload
* From steady state by .ic: 0.3 us with the stage parked while the pump's start-up wait runs and
* the bench holds VOUT, then the loop regulates; the window for the figures runs from the
* first firing after 0.5 us to the last firing before 1.05 us (>= 0.5 us; the plan asks >= 1 us,
* see signoff/pending: window_length_check), with the change of energy stored in C_out and the
* flying capacitors taken out (design review DR-7).
.param rsel = 0
.param vin = 2.6
.param iload = 3m
.csparam p_iload = {iload}
.csparam p_vdd = {vdd}
.csparam p_capf = {cap_carea/1.5e-15}
.include macro.inc
.include steady.inc
.include probes.inc
vinsrc VIN 0 {vin}
* EN low through the first strobe (10 ns): the logic takes its reset from EN at a CLK edge
ven EN 0 pwl(0 0 15n 0 15.1n {vdd})
* load: a conductance iload/1.1 V, so iload = 0 is no load
gload VOUT 0 VOUT 0 {iload/1.1}
* the bench holds VOUT at its steady value through the sequencer's pump slot and releases it at
* 0.31 us, as the loop starts (below VIN of about 1.45 V the precharge path cannot hold it, and 3:4
* at VIN 1.0 V would start 0.45 V low); the figures' window starts at 0.5 us
vhold vout_hold 0 {vref}
shold VOUT vout_hold hold_ctl 0 swhold
vhold_ctl hold_ctl 0 pwl(0 1 0.31u 1 0.311u 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12
.control
tran 0.1n 1.05u 0 0.5n
* window edges: firings, seen as FIREP rising; with no load, where firings are rare, 0.5-1.05 us
let half = p_vdd/2
if p_iload > 0
  meas tran tw0 when v(xdut.firep)=$&half rise=1 td=0.5u
  meas tran tw1 when v(xdut.firep)=$&half rise=last
else
  let tw0 = 0.5e-6
  let tw1 = 1.05e-6
end
let tw = tw1 - tw0
if tw < 0.5e-6
  echo "converter: window of $&tw s is shorter than 0.5 us"
  quit 1
end
meas tran vout_avg avg v(VOUT) from=$&tw0 to=$&tw1
meas tran vout_max max v(VOUT) from=$&tw0 to=$&tw1
meas tran vout_min min v(VOUT) from=$&tw0 to=$&tw1
let p_in = -v(VIN)*i(vinsrc) - v(VDD)*i(vdd)
let p_out = v(VOUT)*v(VOUT)*p_iload/1.1
meas tran e_in integ p_in from=$&tw0 to=$&tw1
meas tran e_out integ p_out from=$&tw0 to=$&tw1
* stored energy at the window's edges: C_out and the twelve flying capacitors
let cout = 2n*p_capf
let cfly = 100p*p_capf
let e_st = 0.5*cout*v(VOUT)*v(VOUT)
+ + 0.5*cfly*((v(xdut.t1a)-v(xdut.b1a))^2 + (v(xdut.t2a)-v(xdut.b2a))^2 + (v(xdut.t3a)-v(xdut.b3a))^2)
+ + 0.5*cfly*((v(xdut.t1b)-v(xdut.b1b))^2 + (v(xdut.t2b)-v(xdut.b2b))^2 + (v(xdut.t3b)-v(xdut.b3b))^2)
meas tran e_st0 find e_st at=$&tw0
meas tran e_st1 find e_st at=$&tw1
let e_net = e_in - (e_st1 - e_st0)
let ripple = 1000*(vout_max - vout_min)
let p_in_uw = 1e6*e_net/tw
let eff = 100*e_out/e_net
echo "vout_avg_v = $&vout_avg"
echo "ripple_mv = $&ripple"
echo "p_in_uw = $&p_in_uw"
if p_iload > 0
  echo "eff_pct = $&eff"
end
echo "window_us = $&tw"
write converter.raw
.endc
.end
