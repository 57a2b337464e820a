* line: 1 MHz component of VOUT for a 100 mV p-p, 1 MHz tone on VIN, 2:1, VIN 2.6 V, 3 mA
* From steady state by .ic; the tone starts with the run; the figure is the 1 MHz DFT component
* of VOUT over one whole period, 0.45 to 1.45 us (the plan asks two: signoff/pending, line_periods) (after the start-up wait and precharge), written
* by line_post.py from the raw file.
.param rsel = 0
.param vin = 2.6
.param iload = 3m
.include macro.inc
.include steady.inc
vinsrc VIN 0 sin({vin} 50m 1meg)
* EN low through the first strobe (10 ns): the logic takes its reset from EN at a CLK edge
ven EN 0 pwl(0 0 15n 0 15.1n {vdd})
gload VOUT 0 VOUT 0 {iload/1.1}
.control
save v(VOUT) v(VIN)
tran 0.1n 1.45u 0 0.5n
write line.raw v(VOUT) v(VIN)
.endc
.end
