vin_guard: OVER and VIN-high thresholds of each tap, and the VIN current in power-down

* VIN ramps 0.3 V up and down across each tap's threshold in 4.5 us windows while the guard is
* strobed every 4 CLK periods. A threshold is the mean of VIN at the first decision above on
* the way up and below on the way down, which cancels the tap's settling lag. A decision
* that never comes fails the run.
.param t34=1.755 t43=2.566 t21=3.335 thi=2.900 d=0.15 w=4.5u t0=0.3u
.param w0={t0} w1={t0+w} w2={t0+2*w} w3={t0+3*w} w4={t0+4*w}
vdd VDD 0 {vdd}
vrefsrc VREF 0 1.09
vclk CLK 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vgen GEN 0 pulse(0 {vdd} 20n 50p 50p 19.95n 80n)

* EN high from 0.1 us, low after the last window
ven EN 0 pwl(0 0 0.1u 0 0.1001u {vdd} {w4} {vdd} {w4+0.1n} 0)

* one tap a window: 3:4, 4:3, VIN-high, 2:1
vs3 GSEL3 0 pwl(0 {vdd} {w1} {vdd} {w1+0.1n} 0)
vs2 GSEL2 0 pwl(0 0 {w1} 0 {w1+0.1n} {vdd} {w2} {vdd} {w2+0.1n} 0)
vs0 GSEL0 0 pwl(0 0 {w2} 0 {w2+0.1n} {vdd} {w3} {vdd} {w3+0.1n} 0)
vs1 GSEL1 0 pwl(0 0 {w3} 0 {w3+0.1n} {vdd})
vinsrc VIN 0 pwl(0 {t34-d}
+ {w0+0.25u} {t34-d} {w0+2.25u} {t34+d} {w0+4.25u} {t34-d} {w1} {t34-d}
+ {w1+1n} {t43-d} {w1+0.25u} {t43-d} {w1+2.25u} {t43+d} {w1+4.25u} {t43-d} {w2} {t43-d}
+ {w2+1n} {thi-d} {w2+0.25u} {thi-d} {w2+2.25u} {thi+d} {w2+4.25u} {thi-d} {w3} {thi-d}
+ {w3+1n} {t21-d} {w3+0.25u} {t21-d} {w3+2.25u} {t21+d} {w3+4.25u} {t21-d} {w4} {t21-d}
+ {w4+1n} 3.3)
xref VREF 0 vref_lo VREFG vref_div
xdut VIN VDD 0 CLK EN GEN GSEL3 GSEL2 GSEL1 GSEL0 VREFG GFIRE vin_guard
cfire GFIRE 0 10f  $ estimate: the logic input
.save v(VIN) v(GFIRE) i(vinsrc) v(xdut.gin) v(VREFG)
.csparam p_vdd = {vdd}
.csparam p_w = {w}
.csparam p_t0 = {t0}
.tran 1n {t0+4*w+0.5u}
.control
run
let half = p_vdd/2
let names = 0
let ok = 1
let thr = vector(4)
let k = 0
while k < 4
  let ws = p_t0 + k*p_w
  let tu0 = ws + 0.3e-6
  let td0 = ws + 2.25e-6
  let tup = -1
  let tdn = -1
  meas tran tup when v(GFIRE)=$&half rise=1 td=$&tu0
  meas tran tdn when v(GFIRE)=$&half fall=1 td=$&td0
  if tup < 0 or tdn < 0 or tup > td0
    echo "vin_guard: no decision on tap $&k"
    quit 1
  end
  meas tran vup find v(VIN) at=$&tup
  meas tran vdn find v(VIN) at=$&tdn
  let thr[k] = (vup + vdn)/2
  let k = k + 1
end
let thr_34_v = thr[0]
let thr_43_v = thr[1]
let thr_hi_v = thr[2]
let thr_21_v = thr[3]
let tw4 = p_t0 + 4*p_w
let ta = tw4 + 0.2e-6
let tb = tw4 + 0.5e-6
meas tran i_off avg i(vinsrc) from=$&ta to=$&tb
let i_off_na = -i_off*1e9
echo "thr_34_v = $&thr_34_v"
echo "thr_43_v = $&thr_43_v"
echo "thr_21_v = $&thr_21_v"
echo "thr_hi_v = $&thr_hi_v"
echo "i_off_na = $&i_off_na"
.endc
.end
