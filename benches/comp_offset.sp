comparator offset: one mismatch sample, INP ramped slowly through INN = 1.09 V, CLK 50 MHz
* The line below asks for the kit's mismatch models; signoff reads it as that request, drops it, and
* draws this run's sample from the row's seed (the deck has no seed of its own).
.lib cornerMOSlv.lib mos_tt_mismatch
*
* INP rises 1 mV a strobe (50 V/ms), from INN - 24 mV to INN + 24 mV in 0.96 us (48 strobes).
* FIRE starts at 1 (INP < INN); the first strobe that decides "no fire" marks the offset:
*   offset_mv = INP at that strobe's CLK rise - INN
* (INP there is the ramp's value at the strobe, not at FIRE's edge 1 ns later; 1 mV steps add
* 0.29 mV rms of quantisation against the pair's sigma of about 3.7 mV, 0.3 % of sigma). The first
* two strobes are skipped (the latch's state at the operating point is undefined). The deck fails
* if FIRE is not 1 at the start or never falls inside the ramp (offset outside -21.8 to +24 mV,
* about 6 sigma; the row's limit is +-20 mV on mean +- 3 sigma). At +-30 mV and 0.5 mV a strobe
* (2.42 us a sample) the 30 samples took 50 core-minutes of CI (run N).
* Time step at most 20 ps, below the latch's regeneration time constant (20 to 70 ps): with the
* step left to ngspice (about 0.1 ns as the latch regenerated) the Newton matrix of the latch's
* differential mode came near singular at a step of about 1.5 time constants, one Newton guess
* went to hundreds of volts and NaN, and ngspice retried every smaller step from that guess down
* to 1e-21 s ("timestep too small" at xdut.clkb, the cell's first node: 1 of 30 samples with
* abstol 1 nA and reltol 1e-3, 3 at reltol 2e-3, 5 with a 0.25 ns cap; run H and hand runs,
* design notes). With 20 ps all 30 samples ran (hand runs, 0.25 mV steps: mean -0.53 mV, sigma
* 3.72 mV), and the free step had read each offset 0.25 to 0.75 mV low.
.param vref=1.09 span=24m rate=50k tr=50p
.csparam p_span={span}
.csparam p_rate={rate}
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 10n {tr} {tr} {10n-tr} 20n)
vinn inn 0 {vref}
vinp inp 0 pwl(0 {vref-span} {2*span/rate} {vref+span})
xdut inp inn clk vdd vss fire firep comparator
cfire fire 0 10f   $ estimate: the logic input that FIRE meets in the top
cfirep firep 0 10f
.save v(vdd) v(fire)
* reltol 1e-3, tighter than the configuration's 2e-3 (the later .option line wins)
.option reltol=1e-3
.tran 1n 0.98u 0 20p
.control
run
let vsup = mean(v(vdd))
let vh = vsup/2
let f0 = -1
let tx = -1
meas tran f0 find v(fire) at=49n
meas tran tx when v(fire)=$&vh fall=1 td=45n
if (f0 lt vh) or (tx lt 0)
  echo "comp_offset: FIRE did not start at 1 or never fell within the ramp"
  quit 1
end
* the strobe that decided: the last CLK rise before FIRE fell (rises at 10 ns + k*20 ns, mid-edge)
let k = floor((tx - 10e-9)/20e-9)
let ts = 10e-9 + 25e-12 + k*20e-9
let offset_mv = (-p_span + p_rate*ts)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
