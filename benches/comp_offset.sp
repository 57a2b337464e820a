comparator offset: one mismatch sample, INP ramped slowly through INN = 1.09 V, CLK 50 MHz
* The line below asks for the kit's mismatch models; signoff reads it as that request, drops it, and
* draws this run's sample from the row's seed (the deck has no seed of its own).
.lib cornerMOSlv.lib mos_tt_mismatch
*
* INP rises 0.25 mV a strobe (12.5 V/ms), from INN - 35 mV to INN + 35 mV in 5.6 us (280 strobes).
* FIRE starts at 1 (INP < INN); the first strobe that decides "no fire" marks the offset:
*   offset_mv = INP at that strobe's CLK rise - INN
* (INP there is the ramp's value at the strobe, not at FIRE's edge 1 ns later). The first two
* strobes are skipped (the latch's state at the operating point is undefined). The deck fails if
* FIRE is not 1 at the start or never falls inside the ramp (offset beyond +-35 mV).
* The time step is left to ngspice (at most 1 ns): a 20 ps cap gave the same offsets to 0.01 mV
* and took 3.5 minutes a sample instead of 40 s.
.param vref=1.09 span=35m rate=12.5k tr=50p
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 10n {tr} {tr} {10n-tr} 20n)
vinn inn 0 {vref}
vinp inp 0 pwl(0 {vref-span} {2*span/rate} {vref+span})
xdut inp inn clk vdd vss fire firep comparator
cfire fire 0 10f   $ estimate: the logic input that FIRE meets in the top
cfirep firep 0 10f
.save v(vdd) v(fire)
* reltol 1e-3, tighter than the configuration's 2e-3 (the later .option line wins). With the
* configuration's abstol of 1 nA: 1 of the 30 samples (12) stops with 'timestep too small' at the
* clock buffer's node clkb, 0.58 ns after a CLK rise, as the latch regenerates; at reltol 2e-3, 3 of
* 30; with a 0.25 ns step cap, 5 of 30; with abstol 10 nA, 1 of 30 (sample 20) (signoff sim runs
* build/ts/co30a..d, tt). With abstol 1 pA (run E): 6 of 30 at 2e-3, 2 of 30 at 1e-3. Open:
* signoff/pending.
.option reltol=1e-3
.tran 1n 5.62u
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
let offset_mv = (-35e-3 + 12.5e3*ts)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
