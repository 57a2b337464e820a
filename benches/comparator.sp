comparator: resolution at 5 mV overdrive, FIRE and FIREP for both signs, energy a strobe (INN 1.09 V, CLK 50 MHz)
* Six strobes (CLK rises at 10, 30, ... 110 ns): INP = INN + 5 mV (no fire), twice; INN - 5 mV (fire),
* twice; INN + 5 mV, twice. INP moves only while CLK is low.
*   t_res_ns      the later of CLK rise -> FIREP rise (fire) and CLK rise -> FIRE fall (no fire)
*   t_firep_ns    CLK rise -> FIREP rise, t_fire_ns CLK rise -> FIRE rise, t_nofire_ns CLK rise -> FIRE fall
*   t_rtz_ns      CLK fall -> FIREP fall (return to zero)
*   e_strobe_pj   energy from VDD a strobe, mean of the six (outputs loaded by 10 fF each)
*   i_idle_vdd_ua mean VDD current with CLK running and no firing (the last two strobes, 90..130 ns)
*   ok_fire       1 when FIREP stays below 10 % of VDD on "no fire" strobes (no glitch from the
*                 outputs' common-mode dip), FIRE stays above 90 % through precharge and follows
*                 each decision; the deck fails (prints nothing) otherwise
.param vref=1.09 od=5m tr=50p
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 10n {tr} {tr} {10n-tr} 20n)
vinn inn 0 {vref}
vinp inp 0 pwl(0 {vref+od} 45n {vref+od} 45.1n {vref-od} 85n {vref-od} 85.1n {vref+od})
xdut inp inn clk vdd vss fire firep comparator
cfire fire 0 10f   $ estimate: the logic input that FIRE meets in the top (d_cosim bridge and wire)
cfirep firep 0 10f $ estimate: likewise for FIREP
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
* FIRE's first edge may come from the latch's undefined state at the operating point; the strobe
* at 10 ns sets it, and every edge measured below is looked for after the first two strobes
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
