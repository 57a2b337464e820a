vdrv_pump: start-up, VDRV at 0.2 mA of driver bursts, ripple, idle power, current with EN low (CLK 50 MHz)
* 0-20 ns EN low, VDRV held at 0 V by .ic; 20 ns EN high with the load on: bursts of 2 pC (2 mA for
* 1 ns) at 6 and 16 ns after each CLK rise, 0.2 mA on average (the drivers' refresh, at most);
* 1.0 us load off; 1.5 us EN low.
*   vdrv_v         mean VDRV, 0.6-1.0 us, at 0.2 mA          dv_load_mv  2*VDD - vdrv_v
*   vdrv_ripple_mv VDRV peak to peak, 0.8-1.0 us, at 0.2 mA
*   t_start_us     EN rise to VDRV first within 5 % of vdrv_v (from 0 V, with the load)
*   vdrv_idle_v    mean VDRV with no load, 1.3-1.5 us
*   p_idle_uw      power from VDD with no load and EN high, 1.3-1.5 us
*   i_off_ua       mean current from VDD with EN low, 2.0-2.5 us (VDRV still charged)
*   vnode_max_v    highest flying node (n1, n2) or VDRV, against VSS, over the run
.param tr=50p
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 10n {tr} {tr} {10n-tr} 20n)
ven en 0 pwl(0 0 20n 0 {20n+tr} {vdd} 1.5u {vdd} {1.5u+tr} 0)
vburst burst 0 pulse(0 2m 16n 100p 100p 0.9n 10n)
vldon ldon 0 pwl(0 1 1u 1 1.001u 0)
bload vdrv 0 i=v(burst)*v(ldon)
xdut vdd vss clk en vdrv vdrv_pump
.ic v(vdrv)=0
.save v(vdd) v(vdrv) v(xdut.n1) v(xdut.n2) i(vdd)
.tran 1n 2.5u
.control
run
let vsup = mean(v(vdd))
let vd = -1
let rmin = -1
let rmax = -1
let vi = -1
let ts = -1
let qon = 0
let qoff = 0
meas tran vd avg v(vdrv) from=0.6u to=1.0u
meas tran rmin min v(vdrv) from=0.8u to=1.0u
meas tran rmax max v(vdrv) from=0.8u to=1.0u
meas tran vi avg v(vdrv) from=1.3u to=1.5u
let v95 = 0.95*vd
meas tran ts when v(vdrv)=$&v95 rise=1
meas tran qon integ i(vdd) from=1.3u to=1.5u
meas tran qoff integ i(vdd) from=2.0u to=2.5u
let vmax = max(vecmax(v(xdut.n1)), max(vecmax(v(xdut.n2)), vecmax(v(vdrv))))
if (vd lt 0) or (ts lt 0) or (rmin lt 0) or (vi lt 0)
  echo "vdrv_pump bench: VDRV never rose, or a measure failed"
  quit 1
end
let vdrv_v = vd
let dv_load_mv = (2*vsup - vd)*1e3
let vdrv_ripple_mv = (rmax - rmin)*1e3
let t_start_us = (ts - 20e-9)*1e6
let vdrv_idle_v = vi
let p_idle_uw = -qon/0.2e-6*vsup*1e6
let i_off_ua = -qoff/0.5e-6*1e6
let vnode_max_v = vmax
echo "vdrv_v = $&vdrv_v"
echo "dv_load_mv = $&dv_load_mv"
echo "vdrv_ripple_mv = $&vdrv_ripple_mv"
echo "t_start_us = $&t_start_us"
echo "vdrv_idle_v = $&vdrv_idle_v"
echo "p_idle_uw = $&p_idle_uw"
echo "i_off_ua = $&i_off_ua"
echo "vnode_max_v = $&vnode_max_v"
.endc
.end
