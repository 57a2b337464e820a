comparator offset: one mismatch sample, INP ramped slowly through INN = 1.09 V, CLK 50 MHz

* signoff reads this line as a request for the mismatch models and draws the sample
.lib cornerMOSlv.lib mos_tt_mismatch

* INP rises 1 mV a strobe from INN - 24 mV to INN + 24 mV. The first strobe that decides
* no fire marks the offset (offset_mv = INP at its CLK rise less INN). The deck fails if
* FIRE is not 1 at the start or never falls within the ramp.
* The step is capped at 20 ps, under the latch's regeneration time constant. A free step
* brought the latch's Newton matrix near singular and stopped samples with timestep too small.
.param vref=1.09 span=24m rate=50k tr=50p
.csparam p_span={span}
.csparam p_rate={rate}
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 10n {tr} {tr} {10n-tr} 20n)
vinn inn 0 {vref}
vinp inp 0 pwl(0 {vref-span} {2*span/rate} {vref+span})
xdut inp inn clk vdd vss fire firep comparator
cfire fire 0 10f  $ estimate: the logic input
cfirep firep 0 10f
.save v(vdd) v(fire)

* tighter than the configuration's, the later option wins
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

* the strobe that decided, the last CLK rise before FIRE fell
let k = floor((tx - 10e-9)/20e-9)
let ts = 10e-9 + 25e-12 + k*20e-9
let offset_mv = (-p_span + p_rate*ts)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
