* line: 1 MHz component of VOUT for a 100 mV p-p, 1 MHz tone on VIN, 2:1, VIN 2.6 V, 3 mA
* From steady state by .ic; the tone starts with the run; the figure is the 1 MHz DFT component
* of VOUT over one whole period, 0.7 to 1.7 us (the plan asks two: signoff/pending,
* line_periods), after vin_guard's decisions (the stage runs from about 0.33 us) and PGOOD (the
* precharge path off; at 2:1 it rises up to about 0.67 us after EN, after the VIN-high decision:
* the period ran from 0.55 us until run R, which saw the precharge in it at ss_cold), written by
* line_post.py from the raw file; with the precharge path enabled in that period the figure takes
* a failing value (10 V).
.param rsel = 0
.param vin = 2.6
.param iload = 3m
* the ratio stays (macro.inc: RATIO pins rsel until t_rat, then rnew)
.param rnew = {rsel}
.param t_rat = 1
.include macro.inc
.include steady.inc
vinsrc VIN 0 sin({vin} 50m 1meg)
* EN low through the first strobe (10 ns): the logic takes its reset from EN at a CLK edge
ven EN 0 pwl(0 0 15n 0 15.1n {vdd})
gload VOUT 0 VOUT 0 {iload/1.1}
.control
save v(VOUT) v(VIN) v(xdut.pre)
tran 0.1n 1.7u 0 0.5n
* a run that stopped early (a rejected time step) gives no figure
let t_last = vecmax(time)
if t_last < 1.699e-6
  echo "line: the run stopped at $&t_last s"
  quit 1
end
write line.raw v(VOUT) v(VIN) v(xdut.pre)
.endc
.end
