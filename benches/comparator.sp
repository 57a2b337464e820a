comparator: resolution at 5 mV overdrive, FIRE and FIREP for both signs, energy a strobe (INN 1.09 V, CLK 50 MHz)

* Six strobes from 10 ns: INP = INN + 5 mV twice, INN - 5 mV twice, INN + 5 mV twice, moved
* while CLK is low. The deck prints nothing when FIREP glitches past 10 % of VDD on a no-fire
* strobe or FIRE does not follow a decision.
.param vref=1.09 od=5m tr=50p
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 10n {tr} {tr} {10n-tr} 20n)
vinn inn 0 {vref}
vinp inp 0 pwl(0 {vref+od} 45n {vref+od} 45.1n {vref-od} 85n {vref-od} 85.1n {vref+od})
xdut inp inn clk vdd vss fire firep comparator
cfire fire 0 10f  $ estimate: the logic input
cfirep firep 0 10f  $ estimate
.save v(vdd) v(clk) v(fire) v(firep) i(vdd)
.tran 5p 130n
.control
run
let vsup = mean(v(vdd))
let vh = vsup/2
let t_firep = -1
let t_fire = -1
let t_nofire = -1
let t_rtz = -1
let lo1 = -1
let lo2 = -1
let hold = -1
let hold0 = -1
let q = 0
let qi = 0

* the first two strobes settle the latch's start state
meas tran t_firep trig v(clk) val=$&vh rise=3 targ v(firep) val=$&vh rise=1 td=45n
meas tran t_fire trig v(clk) val=$&vh rise=3 targ v(fire) val=$&vh rise=1 td=45n
meas tran t_nofire trig v(clk) val=$&vh rise=5 targ v(fire) val=$&vh fall=1 td=85n
meas tran t_rtz trig v(clk) val=$&vh fall=3 targ v(firep) val=$&vh fall=1 td=55n
meas tran lo1 max v(firep) from=5n to=48n
meas tran lo2 max v(firep) from=92n to=130n
meas tran hold min v(fire) from=55n to=90n
meas tran hold0 max v(fire) from=15n to=50n
meas tran q integ i(vdd) from=10n to=130n
meas tran qi integ i(vdd) from=90n to=130n
let ok_fire = (t_firep gt 0) and (t_fire gt 0) and (t_nofire gt 0) and (t_rtz gt 0) and (lo1 ge 0) and (lo1 lt 0.1*vsup) and (lo2 ge 0) and (lo2 lt 0.1*vsup) and (hold gt 0.9*vsup) and (hold0 ge 0) and (hold0 lt 0.1*vsup)
if ok_fire eq 0
  echo "comparator bench: a decision or a level was not as expected"
  quit 1
end
let t_res = t_firep
if t_nofire gt t_firep
  let t_res = t_nofire
end
let t_res_ns = t_res*1e9
let t_firep_ns = t_firep*1e9
let t_fire_ns = t_fire*1e9
let t_nofire_ns = t_nofire*1e9
let t_rtz_ns = t_rtz*1e9
let e_strobe_pj = -q*vsup/6*1e12
let i_idle_vdd_ua = -qi/40e-9*1e6
echo "t_res_ns = $&t_res_ns"
echo "t_firep_ns = $&t_firep_ns"
echo "t_fire_ns = $&t_fire_ns"
echo "t_nofire_ns = $&t_nofire_ns"
echo "t_rtz_ns = $&t_rtz_ns"
echo "e_strobe_pj = $&e_strobe_pj"
echo "i_idle_vdd_ua = $&i_idle_vdd_ua"
echo "ok_fire = $&ok_fire"
.endc
.end
