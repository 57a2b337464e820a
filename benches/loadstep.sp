* loadstep: lowest VOUT through a 0.5 to 4 mA load step with a 1 ns edge, 4:3, VIN 1.8 V
* The step comes 3 ns after the first strobe after 0.605 us that skipped, a whole period
* before the next chance to fire. The precharge path must be off from 0.55 us, or the figure
* takes a failing value.
.param rsel = 1
.param vin = 1.8
.param iload = 0.5m

* the ratio stays
.param rnew = {rsel}
.param t_rat = 1
.csparam p_vdd = {vdd}
.include macro.inc
.include steady.inc
vinsrc VIN 0 {vin}

* EN low through the first strobe, which resets the logic
ven EN 0 pwl(0 0 15n 0 15.1n {vdd})

* step, armed while the delayed CLK is low, set by the next skipping strobe
varm arm 0 pwl(0 0 0.605u 0 0.6051u {vdd})
abr_in [CLK xdut.fire arm] [d_clk d_fire d_arm] ls_in
.model ls_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adel d_clk d_clkd ls_del
.model ls_del d_buffer(rise_delay=3n fall_delay=3n)
askip [d_clkd ~d_fire d_arm] d_skipclk ls_and
.model ls_and d_and(rise_delay=1p fall_delay=1p)
aff d_arm d_skipclk NULL NULL d_step NULL ls_ff
.model ls_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0)
abr_out [d_step] [stepv] ls_out
.model ls_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)
bload VOUT 0 i = {iload} + 3.5m*v(stepv)
.save v(VOUT) v(xdut.pre) v(stepv) v(xdut.fire) v(CLK)
.control
tran 0.1n 1.0u 0 0.5n

* a run that stopped early gives no figure
let t_last = vecmax(time)
if t_last < 0.999e-6
  echo "loadstep: the run stopped at $&t_last s"
  quit 1
end
let t_step = -1
meas tran t_step when v(stepv)=0.5 rise=1
if t_step < 0.6e-6
  echo "loadstep: no step (no skipping strobe after 0.6 us)"
  quit 1
end
meas tran vout_min min v(VOUT) from=$&t_step to=1.0u
meas tran vout_before avg v(VOUT) from=0.55u to=$&t_step

* precharge must be off from 0.55 us
meas tran pre_max max v(xdut.pre) from=0.55u to=1.0u
if pre_max > p_vdd/2
  echo "loadstep: precharge enabled after 0.55 us: failing value"
  let vout_min = 0
end
let t_step_us = t_step*1e6
write loadstep.raw v(VOUT) v(stepv) v(xdut.pre)
echo "vout_min_v = $&vout_min"
echo "vout_before_v = $&vout_before"
echo "t_step_us = $&t_step_us"
.endc
.end
