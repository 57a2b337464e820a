vin_guard mismatch: the OVER ceilings of one mismatch sample, vin_guard with vref_div

* signoff reads this line as a request for the mismatch models and draws the sample
.lib cornerMOSlv.lib mos_tt_mismatch

* One window a ceiling (3:4, 4:3, 2:1), each with its tap selected: VIN rests 0.3 us at the
* span's end less 0.1 V, then rises 0.25 V in 104 strobes (2.4 mV a strobe) while the guard is
* strobed every 4 CLK periods, as guard_ctrl strobes it. A ceiling is VIN at the first strobe
* that fires, less half a strobe's step. The tap lags VIN through its RC (about 40 ns, an
* estimate), which reads a ceiling about 1 mV of VIN high at this rate. The deck fails if a
* measure fails, or if the guard fires before its ramp starts or never fires on it.
.param e34=1.7 e43=2.5 e21=3.3 below=0.1 rise=0.25 hold=0.3u ramp=8.32u t0=0.1u
.param w={hold+ramp}
.param w0={t0} w1={t0+w} w2={t0+2*w} w3={t0+3*w}
.csparam p_vdd={vdd}
.csparam p_w={w}
.csparam p_t0={t0}
.csparam p_hold={hold}
.csparam p_step={rise*80n/ramp}
vdd VDD 0 {vdd}
vrefsrc VREF 0 1.09
vclk CLK 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vgen GEN 0 pulse(0 {vdd} 20n 50p 50p 19.95n 80n)
ven EN 0 pwl(0 0 {t0-1n} 0 {t0} {vdd})

* one tap a window: 3:4, 4:3, 2:1
vs3 GSEL3 0 pwl(0 {vdd} {w1} {vdd} {w1+0.1n} 0)
vs2 GSEL2 0 pwl(0 0 {w1} 0 {w1+0.1n} {vdd} {w2} {vdd} {w2+0.1n} 0)
vs1 GSEL1 0 pwl(0 0 {w2} 0 {w2+0.1n} {vdd})
vs0 GSEL0 0 0
vinsrc VIN 0 pwl(0 {e34-below}
+ {w0+hold} {e34-below} {w1} {e34-below+rise}
+ {w1+1n} {e43-below} {w1+hold} {e43-below} {w2} {e43-below+rise}
+ {w2+1n} {e21-below} {w2+hold} {e21-below} {w3} {e21-below+rise})
xref VREF 0 vref_lo VREFG vref_div
xdut VIN VDD 0 CLK EN GEN GSEL3 GSEL2 GSEL1 GSEL0 VREFG GFIRE vin_guard
cfire GFIRE 0 10f  $ estimate: the logic input
.save v(VIN) v(GFIRE)
.tran 1n {t0+3*w}
.control
run
let half = p_vdd/2
let thr = vector(3)
let k = 0
while k < 3
  let ws = p_t0 + k*p_w
  let tr0 = ws + p_hold
  let g0 = -1
  let tup = -1
  meas tran g0 find v(GFIRE) at=$&tr0
  meas tran tup when v(GFIRE)=$&half rise=1 td=$&tr0
  if g0 < 0
    echo "guard_mismatch: no GFIRE level at the start of window $&k"
    quit 1
  end
  if g0 > half
    echo "guard_mismatch: the guard fires below window $&k"
    quit 1
  end
  if tup < 0 or tup > ws + p_w
    echo "guard_mismatch: no decision in window $&k"
    quit 1
  end
  let vup = -1
  meas tran vup find v(VIN) at=$&tup
  if vup < 0
    echo "guard_mismatch: no VIN at the decision in window $&k"
    quit 1
  end
  let thr[k] = vup - p_step/2
  let k = k + 1
end
let thr_34_v = thr[0]
let thr_43_v = thr[1]
let thr_21_v = thr[2]
echo "thr_34_v = $&thr_34_v"
echo "thr_43_v = $&thr_43_v"
echo "thr_21_v = $&thr_21_v"
.endc
.end
