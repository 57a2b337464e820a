* loadstep: lowest VOUT through a 0.5 to 4 mA load step with a 1 ns edge, 4:3, VIN 1.8 V
* From steady state by .ic at 0.5 mA; the step comes at 0.6 us, after the start-up wait and the
* precharge; VOUT is watched to 1.0 us.
.param rsel = 1
.param vin = 1.8
.param iload = 0.5m
.csparam p_vdd = {vdd}
.include macro.inc
.include steady.inc
vinsrc VIN 0 {vin}
* EN low through the first strobe (10 ns): the logic takes its reset from EN at a CLK edge
ven EN 0 pwl(0 0 15n 0 15.1n {vdd})
iload VOUT 0 pwl(0 {iload} 0.6u {iload} 0.601u 4m)
.control
save v(VOUT) v(xdut.pre)
tran 0.1n 1.0u 0 0.5n
meas tran vout_min min v(VOUT) from=0.6u to=1.0u
meas tran vout_before avg v(VOUT) from=0.5u to=0.6u
* the precharge path must be off before the step, or it would hold VOUT up
meas tran pre_at_step find v(xdut.pre) at=0.6u
if pre_at_step > p_vdd/2
  echo "loadstep: precharge still on at the step"
  quit 1
end
echo "vout_min_v = $&vout_min"
echo "vout_before_v = $&vout_before"
.endc
.end
