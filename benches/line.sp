* line: 1 MHz tone of 100 mV p-p on VIN, 2:1, VIN 2.6 V, 3 mA
* From the steady state by .ic, the tone on from the start. line_post.py fits the 1 MHz
* component of VOUT over two tone periods starting 0.3 us or more after PGOOD rises (at tt
* 0.49 us with the tone, 0.65 us without), so the run ends at 3.05 us. tone = 0 leaves VIN flat
* and gives the floor.
.param rsel = 0
.param vin = 2.6
.param iload = 3m
.param tone = 1
* the ratio stays (macro.inc: RATIO pins rsel until t_rat, then rnew)
.param rnew = {rsel}
.param t_rat = 1
.include macro.inc
.include steady.inc
vinsrc VIN 0 sin({vin} {50m*tone} 1meg)
* EN low through the first strobe (10 ns): the logic takes its reset from EN at a CLK edge
ven EN 0 pwl(0 0 15n 0 15.1n {vdd})
gload VOUT 0 VOUT 0 {iload/1.1}
.control
save v(VOUT) v(VIN) v(PGOOD) v(xdut.pre)
tran 0.1n 3.05u 0 0.5n
* a run that stopped early (a rejected time step) gives no figure
let t_last = vecmax(time)
if t_last < 3.049e-6
  echo "line: the run stopped at $&t_last s"
  quit 1
end
write line.raw v(VOUT) v(VIN) v(PGOOD) v(xdut.pre)
.endc
.end
