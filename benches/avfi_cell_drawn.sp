avfi_cell_drawn: one rational cell at 2:1, VIN 2.6 V, VOUT held at 1.1 V, 25 MHz every cycle

* The drawn cell moves charge from VIN to VOUT as a 2:1 cell does in the converter (phase A:
* tp_p and bo, phase B: to and bg). Enables are ideal and staggered by class. VDRV is ideal at
* 2 VDD, so the pump's loss is not counted. Cycles 2 and 3 (40 to 120 ns) are measured, and
* eff_pct is VOUT power over the power from VIN, VDD and VDRV.
vvin vin 0 2.6
vvout vout 0 1.1
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {2*vdd}
.csparam vdd={vdd}

* next cell's bottom plate, idle
rbn bnext 0 10

* phase enables, period 40 ns
* The falls are 10 ps apart because coincident edges of several sources stopped the run.
vpa1 pa1 0 pulse(0 {vdd} 0.5n 50p 50p 19.45n 40n)
vpa2 pa2 0 pulse(0 {vdd} 0.8n 50p 50p 19.16n 40n)
vpa3 pa3 0 pulse(0 {vdd} 1.1n 50p 50p 18.87n 40n)
vpb1 pb1 0 pulse(0 {vdd} 20.5n 50p 50p 19.45n 40n)
vpb2 pb2 0 pulse(0 {vdd} 20.8n 50p 50p 19.16n 40n)
vpb3 pb3 0 pulse(0 {vdd} 21.1n 50p 50p 18.87n 40n)

* 2:1 selects
vsel_on sel_on 0 {vdd}

xcell vin vout vdd vdrv 0 t b bnext pa1 pa2 pa3 pb1 pb2 pb3
+ sel_on 0 0 0 sel_on 0 0
+ 0 0 sel_on 0 0 sel_on 0
+ avfi_cell

.ic v(t)=1.1 v(b)=0
.save v(t) v(b) i(vvin) i(vvout) i(vvdd) i(vvdrv)

.control
set num_threads=1
tran 20p 120n

* a run that stopped early gives no figure
let tlast = time[length(time) - 1]
if tlast < 119.9e-9
  echo "the transient stopped at $&tlast s"
  quit 1
end

* sentinels left by a failed measure
let iout = -1e9
let iin = -1e9
let idd = -1e9
let idrv = -1e9
meas tran iout avg i(vvout) from=40n to=120n
meas tran iin avg i(vvin) from=40n to=120n
meas tran idd avg i(vvdd) from=40n to=120n
meas tran idrv avg i(vvdrv) from=40n to=120n
if iout < -1e8
  echo "iout measure failed"
  quit 1
end
if iin < -1e8
  echo "iin measure failed"
  quit 1
end
if idd < -1e8
  echo "idd measure failed"
  quit 1
end
if idrv < -1e8
  echo "idrv measure failed"
  quit 1
end

* source currents are positive into the + node
let iout_ma = iout*1e3
let iin_ma = -iin*1e3
let p_drv_uw = -(vdd*idd + 2*vdd*idrv)*1e6
let eff_pct = 100*1.1*iout/(-2.6*iin - vdd*idd - 2*vdd*idrv)
echo "iout_ma = $&iout_ma"
echo "iin_ma = $&iin_ma"
echo "p_drv_uw = $&p_drv_uw"
echo "eff_pct = $&eff_pct"
quit 0
.endc
.end
