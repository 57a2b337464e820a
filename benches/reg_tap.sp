reg_tap: the regulation threshold, VOUT ramped slowly through reg_tap into the comparator (VREF 1.09 V)

* VOUT rises 0.25 mV a strobe from VREF - 4 mV to VREF + 16 mV, each strobe's kick on both taps
* included. The first strobe that decides no fire marks the threshold (thr_mv = VOUT at its CLK
* rise less VREF). The deck fails if FIRE is not 1 at the start or never falls within the ramp.
* The step is capped at 20 ps, as in comp_offset.
.param vref=1.09 v0=-4m v1=16m rate=12.5k tr=50p
.csparam p_v0={v0}
.csparam p_rate={rate}
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 10n {tr} {tr} {10n-tr} 20n)
vrefsrc vref 0 {vref}
vout vout 0 pwl(0 {vref+v0} {(v1-v0)/rate} {vref+v1})
xtap vout vref vss vouts vrefs reg_tap
xdut vouts vrefs clk vdd vss fire firep comparator
cfire fire 0 10f  $ estimate: the logic input
cfirep firep 0 10f
.ic v(vouts)={vref+v0} v(vrefs)={vref}
.save v(vdd) v(fire)

* tighter than the configuration's, the later option wins
.option reltol=1e-3
.tran 1n 1.6u 0 20p
.control
run
let vsup = mean(v(vdd))
let vh = vsup/2
let f0 = -1
let tx = -1
meas tran f0 find v(fire) at=49n
meas tran tx when v(fire)=$&vh fall=1 td=45n
if (f0 lt vh) or (tx lt 0)
  echo "reg_tap: FIRE did not start at 1 or never fell within the ramp"
  quit 1
end

* the strobe that decided, the last CLK rise before FIRE fell
let k = floor((tx - 10e-9)/20e-9)
let ts = 10e-9 + 25e-12 + k*20e-9
let thr_mv = (p_v0 + p_rate*ts)*1e3
echo "thr_mv = $&thr_mv"
.endc
.end
