avfi_cell_drawn: one rational cell at 2:1, VIN 2.6 V, VOUT held at 1.1 V, 25 MHz every cycle
* The bench of signoff/avfi_cell.toml's row: the drawn cell (extracted, or its schematic with
* --schematic) moving charge from VIN to VOUT as one 2:1 cell does in the converter.
*   phase A: TP_P and BO on (T = VIN, B = VOUT);  phase B: TO and BG on (T = VOUT, B = VSS)
* Phase enables are ideal and VDD level, staggered by class as clkgen gives them (class 1 PA1/PB1,
* class 2 PA2/PB2, class 3 PA3/PB3, 0.3 ns apart), falling together (10 ps apart), 0.5 ns between one
* phase's fall and the other's first rise. VDRV is ideal at 2*vdd (the pump's nominal level).
* The plates start at the state that ends phase B in steady operation (T = VOUT, B = 0); cycle 1
* settles and cycles 2 and 3 (40 to 120 ns) are measured:
*   iout_ma   mean current into VOUT (ideal 2:1 transfer: 2.0 mA at 100 pF)
*   iin_ma    mean current out of VIN (TP_P's driver included: its supply is VIN)
*   p_drv_uw  mean power from VDD and VDRV (the decode and the drivers; VDRV ideal, so the pump's
*             own loss is not in it)
*   eff_pct   VOUT*iout over the power from VIN, VDD and VDRV: the cell's part of the converter's
*             efficiency (the row: >= 60 %, the limit of the whole converter, which adds the
*             comparator, clocks, logic and the pump's loss to this)

vvin vin 0 2.6
vvout vout 0 1.1
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {2*vdd}
.csparam vdd={vdd}
* BNEXT: the next cell's bottom plate, idle at 0 V behind 10 ohm (bl stays off at 2:1)
rbn bnext 0 10

* phase enables (period 40 ns; A from 0.5 ns, B from 20.5 ns)
* (the falls are 10 ps apart: edges of several sources on one instant stopped the run at 80 ns)
vpa1 pa1 0 pulse(0 {vdd} 0.5n 50p 50p 19.45n 40n)
vpa2 pa2 0 pulse(0 {vdd} 0.8n 50p 50p 19.16n 40n)
vpa3 pa3 0 pulse(0 {vdd} 1.1n 50p 50p 18.87n 40n)
vpb1 pb1 0 pulse(0 {vdd} 20.5n 50p 50p 19.45n 40n)
vpb2 pb2 0 pulse(0 {vdd} 20.8n 50p 50p 19.16n 40n)
vpb3 pb3 0 pulse(0 {vdd} 21.1n 50p 50p 18.87n 40n)
* selects of 2:1: A tpp, bo; B to, bg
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
* a transient that stopped early (ngspice goes on with the script) gives no figure
let tlast = time[length(time) - 1]
if tlast < 119.9e-9
  echo "the transient stopped at $&tlast s"
  quit 1
end
* sentinels: a measure that fails leaves them, and the run stops without a figure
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
* a source's current is positive into its + node: the cell feeds VOUT (into vvout's +) and draws
* from VIN, VDD and VDRV (out of their +)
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
