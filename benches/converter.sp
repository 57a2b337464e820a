* converter: regulation, ripple, efficiency and input power at ratio rsel, VIN vin, load iload

* The figures' window runs from the first firing after 0.5 us, or 20 ns after the precharge path
* turns off if that is later (at most t_stop - 0.45 us), to the last firing before t_stop. The
* change of energy stored in C_out and the flying capacitors is taken out. With PRE high anywhere
* in the window every figure takes a failing value.
.param rsel = 0
.param vin = 2.6
.param iload = 3m
* the ratio stays (macro.inc: RATIO pins rsel until t_rat, then rnew)
.param rnew = {rsel}
.param t_rat = 1
.param t_load = 0.33u
.param t_stop = {rsel == 0 && vin < 2.9 ? 1.2u : 1.05u}
.csparam p_tstop = {t_stop}
.csparam p_iload = {iload}
.csparam p_vdd = {vdd}
.csparam p_capf = {cap_carea/1.5e-15}
.include macro.inc
.include steady.inc
.include probes.inc
.save v(lon)
vinsrc VIN 0 {vin}
* EN low through the first strobe (10 ns): the logic takes its reset from EN at a CLK edge
ven EN 0 pwl(0 0 15n 0 15.1n {vdd})
* load: a conductance iload/1.1 V (iload = 0 is no load), connected at t_load in 1 ns
vlon lon 0 pwl(0 0 {t_load} 0 {t_load+1n} 1)
bload VOUT 0 i = v(VOUT)*v(lon)*{iload/1.1}
.control
* reltol 1e-3 here, not the configuration's 2e-3: with 2e-3 the steps grow to about 70 ps while
* the comparators' latches regenerate, and a Newton step that fails there leaves ngspice retrying
* from a diverged guess down to "timestep too small"
option reltol=1e-3
tran 0.1n $&p_tstop 0 0.5n
* a run that stopped early (a rejected time step) gives no figure
let t_last = vecmax(time)
let t_end1 = p_tstop - 1e-9
if t_last < t_end1
  echo "converter: the run stopped at $&t_last s"
  quit 1
end
* window edges: firings, seen as FIREP rising; with no load, 0.5 us to t_stop
let half = p_vdd/2
* pre_w is PRE forced high before 0.1 us and low in the last 10 ns, so its fall always exists
let ts0 = 0.5e-6
let t_end10 = p_tstop - 10e-9
let pre_w = v(xdut.pre)*(time lt t_end10) + p_vdd*(time lt 0.1e-6)
meas tran t_pre when pre_w=$&half fall=1 td=0.05u
if t_pre + 20e-9 > ts0
  let ts0 = t_pre + 20e-9
end
let ts_max = p_tstop - 0.45e-6
if ts0 > ts_max
  let ts0 = ts_max
end
let tw0 = ts0
let tw1 = t_last - 1e-9
if p_iload > 0
  let tf0 = -1
  let tf1 = -1
  meas tran tf0 when v(xdut.firep)=$&half rise=1 td=$&ts0
  meas tran tf1 when v(xdut.firep)=$&half rise=last
  if tf0 < 0 or tf1 <= tf0
    echo "converter: no firing in the window"
    quit 1
  end
  let tw0 = tf0
  let tw1 = tf1
end
let tw = tw1 - tw0
meas tran vout_avg avg v(VOUT) from=$&tw0 to=$&tw1
meas tran vout_max max v(VOUT) from=$&tw0 to=$&tw1
meas tran vout_min min v(VOUT) from=$&tw0 to=$&tw1
meas tran pre_max max v(xdut.pre) from=$&tw0 to=$&tw1
meas tran vdrv_min min v(xdut.vdrv) from=$&tw0 to=$&tw1
let pg_low = v(PGOOD) lt half
meas tran pgood_low integ pg_low from=$&tw0 to=$&tw1
let pv_in = -v(VIN)*i(vinsrc)
let pv_dd = -v(VDD)*i(vdd)
let p_out = v(VOUT)*v(VOUT)*v(lon)*p_iload/1.1
meas tran e_vin integ pv_in from=$&tw0 to=$&tw1
meas tran e_vdd integ pv_dd from=$&tw0 to=$&tw1
meas tran e_out integ p_out from=$&tw0 to=$&tw1
* stored energy at the window edges, taken from the VIN share
let cout = 2n*p_capf
let cfly = 100p*p_capf
let e_st = 0.5*cout*v(VOUT)*v(VOUT)
+ + 0.5*cfly*((v(xdut.t1a)-v(xdut.b1a))^2 + (v(xdut.t2a)-v(xdut.b2a))^2 + (v(xdut.t3a)-v(xdut.b3a))^2)
+ + 0.5*cfly*((v(xdut.t1b)-v(xdut.b1b))^2 + (v(xdut.t2b)-v(xdut.b2b))^2 + (v(xdut.t3b)-v(xdut.b3b))^2)
meas tran e_st0 find e_st at=$&tw0
meas tran e_st1 find e_st at=$&tw1
let e_net_vin = e_vin - (e_st1 - e_st0)
let e_net = e_net_vin + e_vdd
let ripple = 1000*(vout_max - vout_min)
let p_in_uw = 1e6*e_net/tw
let p_vin_uw = 1e6*e_net_vin/tw
let p_vdd_uw = 1e6*e_vdd/tw
let eff = 100*e_out/e_net
let pgood_low_ns = 1e9*pgood_low
let window_us = 1e6*tw
if pre_max > half
  echo "converter: the precharge path is enabled in the window: failing values"
  let vout_avg = 0
  let ripple = 10000
  let eff = 0
  let p_in_uw = 1e6
end
echo "vout_avg_v = $&vout_avg"
echo "ripple_mv = $&ripple"
echo "p_in_uw = $&p_in_uw"
echo "p_vin_uw = $&p_vin_uw"
echo "p_vdd_uw = $&p_vdd_uw"
if p_iload > 0
  echo "eff_pct = $&eff"
end
echo "vdrv_min_v = $&vdrv_min"
echo "pgood_low_ns = $&pgood_low_ns"
echo "window_us = $&window_us"
write converter.raw
.endc
.end
