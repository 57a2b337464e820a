vdrv_pump: start-up, monitor levels, six-cell firing bursts, idle power, EN low (CLK 50 MHz)

* EN rises at 20 ns with VDRV at 0 V. From 0.6 to 1.4 us six cell bursts of qcell load VDRV
* 6 ns after every CLK rise, from 1.4 to 2.4 us a steady 20 uA, then no load until EN falls
* at 11.4 us. qcell is the VDRV charge of a cell toggle in the cell bench, rounded up.
.param tr=50p qcell=1.7p
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 10n {tr} {tr} {10n-tr} 20n)
ven en 0 pwl(0 0 20n 0 {20n+tr} {vdd} 11.4u {vdd} {11.4u+tr} 0)
vburst burst 0 pulse(0 {6*qcell/1n} 16n 100p 100p 0.9n 20n)
vldon ldon 0 pwl(0 0 0.6u 0 0.601u 1 1.4u 1 1.401u 0)
vlk lk 0 pwl(0 0 1.4u 0 1.401u 20u 2.4u 20u 2.401u 0)
bload vdrv 0 i=v(burst)*v(ldon)+v(lk)
xdut vdd vss clk en vdrv rdy vdrv_pump
.ic v(vdrv)=0
.save v(vdd) v(vdrv) v(rdy) v(xdut.lo) v(xdut.n1) v(xdut.n2) i(vdd)
.tran 1n 12.2u
.control
run
let vsup = mean(v(vdd))
let vh = vsup/2
let v95 = 0.95*2*vsup
let ts = -1
let trdy = -1
let vrdy = -1
let bmin = -1
let bavg = -1
let hmax = -1
let hmin = -1
let qon = 0
let qoff = 0
meas tran ts when v(vdrv)=$&v95 rise=1
meas tran trdy when v(rdy)=$&vh rise=1
meas tran bmin min v(vdrv) from=0.8u to=1.4u
meas tran bavg avg v(vdrv) from=0.8u to=1.4u
meas tran hmax max v(vdrv) from=1.8u to=2.4u
meas tran hmin min v(vdrv) from=1.8u to=2.4u
meas tran qon integ i(vdd) from=3.0u to=11.4u
meas tran qoff integ i(vdd) from=11.8u to=12.2u
if (ts lt 0) or (trdy lt 0) or (bmin lt 0) or (bavg lt 0) or (hmax lt 0) or (hmin lt 0)
  echo "vdrv_pump bench: VDRV or RDY never rose, or a measure failed"
  quit 1
end
meas tran vrdy find v(vdrv) at=$&trdy
if vrdy lt 0
  echo "vdrv_pump bench: a measure failed"
  quit 1
end
let vmax = max(vecmax(v(xdut.n1)), max(vecmax(v(xdut.n2)), vecmax(v(vdrv))))
let t_start_us = (ts - 20e-9)*1e6
let t_rdy_us = (trdy - 20e-9)*1e6
let vdrv_rdy_v = vrdy
let dv_rdy_mv = (2*vsup - vrdy)*1e3
let vdrv_hi_v = hmax
let vdrv_lo_v = hmin
let vdrv_burst_min_v = bmin
let vdrv_burst_v = bavg
let p_idle_uw = -qon/8.4e-6*vsup*1e6
let i_idle_vdd_ua = -qon/8.4e-6*1e6
let i_off_ua = -qoff/0.4e-6*1e6
let rdy_off_v = v(rdy)[length(v(rdy))-1]
let vnode_max_v = vmax
echo "t_start_us = $&t_start_us"
echo "t_rdy_us = $&t_rdy_us"
echo "vdrv_rdy_v = $&vdrv_rdy_v"
echo "dv_rdy_mv = $&dv_rdy_mv"
echo "vdrv_hi_v = $&vdrv_hi_v"
echo "vdrv_lo_v = $&vdrv_lo_v"
echo "vdrv_burst_min_v = $&vdrv_burst_min_v"
echo "vdrv_burst_v = $&vdrv_burst_v"
echo "p_idle_uw = $&p_idle_uw"
echo "i_idle_vdd_ua = $&i_idle_vdd_ua"
echo "i_off_ua = $&i_off_ua"
echo "rdy_off_v = $&rdy_off_v"
echo "vnode_max_v = $&vnode_max_v"
.endc
.end
