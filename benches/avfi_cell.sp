avfi_cell: one rational cell at 25 MHz from ideal phase enables, VOUT ideal 1.1 V (pos 0: 2:1 at VIN 2.6 V)
* One avfi_cell driven by ideal class-staggered phase enables: PA1, PA2, PA3 rise 0.3 ns apart,
* all fall together, and the other phase's enables start 0.5 ns later (non-overlap); 25 MHz
* (phase A from 0.5 ns, phase B from 20.5 ns, period 40 ns). VDRV ideal at 2*vdd.
* Parameter pos picks the cell's terms (the decode of docs/ports.md):
*   0  2:1 (any position), VIN = vin (2.6 V): A tpp, bo / B to, bg
*   1  4:3 position 1, VIN = vin (set 1.7..2.5): A tpp, bo / B to, bl (BNEXT = B2 ideal: u, 2u)
*   2  3:4 position 1, VIN = vin (set 1.0..1.7): A tpn, bg / B to, bl (BNEXT = B2 ideal: 2u, u)
* BNEXT is an ideal source behind 10 ohm standing for the next cell's bottom plate (its ideal
* levels, u = VIN/4 in 4:3, VIN/3 in 3:4); in 2:1 it swings 0 / 1.2 V as a neighbour in the
* other phase (only bl's driver sees it there).
* The plates start at V_C = VOUT (T = VOUT, B = 0); cycles 1 and 2 settle, cycles 3 and 4
* (80..160 ns) are measured:
*   iout_ma, iin_ma   mean current into VOUT and out of VIN (iin includes TP_P's driver, whose
*               supply is VIN; in pos 1 and 2 part of the charge passes BNEXT's source, so
*               iin/iout is not the ratio there)
*   vnode_min_v, vnode_max_v   lowest and highest of T and B over the whole run
*   von_min_v   lowest G - min(SA,SB) of every selected NMOS switch from 3.5 ns after its phase
*               starts to the phase's end (von_<s>_v for each selected s);  voff_max_v the
*               highest while deselected or off
*   e_drive_pj  energy from VDD and VDRV a cycle (one on-off of every selected switch)
*   deadtime_min_ns (pos 0)  break-before-make at the gates: from one switch's gate crossing
*               0.5 V above its lower terminal (TP_P: 0.5 V below VIN) going off, to the
*               other's crossing it going on, for TP_P/TO and BO/BG at both phase changes
.param pos=0 vin={pos == 0 ? 2.6 : (pos == 1 ? 1.7 : 1.0)}
.param u={pos == 1 ? vin/4 : vin/3}
.param bn_a={pos == 0 ? 0 : (pos == 1 ? u : 2*u)}
.param bn_b={pos == 0 ? 1.2 : (pos == 1 ? 2*u : u)}
.csparam pos={pos}
* selects (VDD level): 2:1 and 4:3 p1 share phase A; 3:4 p1 uses tpn and bg in A
.param s_a_tpp={pos == 2 ? 0 : vdd}
.param s_a_bo={pos == 2 ? 0 : vdd}
.param s_a_tpn={pos == 2 ? vdd : 0}
.param s_a_bg={pos == 2 ? vdd : 0}
.param s_b_bg={pos == 0 ? vdd : 0}
.param s_b_bl={pos == 0 ? 0 : vdd}

vvin vin 0 {vin}
vvout vout 0 1.1
vvdd vdd 0 {vdd}
vvdrv vdrv 0 pwl(0 0 0.2n {2*vdd})
* BNEXT: phase A level until 20.25 ns, phase B level until 40.25 ns (mid non-overlap)
vbn bnsrc 0 pulse({bn_a} {bn_b} 20.2n 0.1n 0.1n 19.9n 40n)
rbn bnext bnsrc 10

* phase enables (VDD level)
vpa1 pa1 0 pulse(0 {vdd} 0.5n 0.05n 0.05n 19.45n 40n)
vpa2 pa2 0 pulse(0 {vdd} 0.8n 0.05n 0.05n 19.15n 40n)
vpa3 pa3 0 pulse(0 {vdd} 1.1n 0.05n 0.05n 18.85n 40n)
vpb1 pb1 0 pulse(0 {vdd} 20.5n 0.05n 0.05n 19.45n 40n)
vpb2 pb2 0 pulse(0 {vdd} 20.8n 0.05n 0.05n 19.15n 40n)
vpb3 pb3 0 pulse(0 {vdd} 21.1n 0.05n 0.05n 18.85n 40n)
* selects
vsa_tpp sa_tpp 0 {s_a_tpp}
vsa_tpn sa_tpn 0 {s_a_tpn}
vsa_bo sa_bo 0 {s_a_bo}
vsa_bg sa_bg 0 {s_a_bg}
vsb_to sb_to 0 {vdd}
vsb_bg sb_bg 0 {s_b_bg}
vsb_bl sb_bl 0 {s_b_bl}

xcell vin vout vdd vdrv 0 t b bnext pa1 pa2 pa3 pb1 pb2 pb3
+ sa_tpp sa_tpn 0 0 sa_bo sa_bg 0
+ 0 0 sb_to 0 0 sb_bg sb_bl
+ avfi_cell

.option rshunt=1e12 reltol=2e-4
.ic v(t)=1.1 v(b)=0

.save v(t) v(b) v(bnext) v(vin) v(vout) v(vdd) v(vdrv) i(vvin) i(vvout) i(vvdd) i(vvdrv)
.save v(xcell.g_tpp) v(xcell.g_tpn) v(xcell.g_to) v(xcell.g_bi) v(xcell.g_bo) v(xcell.g_bg) v(xcell.g_bl)
.save v(xcell.in_tpp) v(xcell.in_tpn) v(xcell.in_to) v(xcell.in_bi) v(xcell.in_bo) v(xcell.in_bg) v(xcell.in_bl)

.control
set num_threads=1
tran 20p 160n
let fail = 0

* ---- currents and energy over cycles 3 and 4
let iout = -99
let iin = -99
meas tran iout avg i(vvout) from=80n to=160n
meas tran iin avg i(vvin) from=80n to=160n
let fail = fail + (iout lt -98) + (iin lt -98)
let iout_ma = iout*1e3
let iin_ma = -iin*1e3
let pdrv = -v(vdd)*i(vvdd) - v(vdrv)*i(vvdrv)
let edrv = -1
meas tran edrv integ pdrv from=80n to=160n
let fail = fail + (edrv le 0)
let e_drive = edrv/2*1e12

* ---- plate voltages over the whole run
let vnode_min = vecmin(v(t))
let vnode_min = vnode_min + (vecmin(v(b)) - vnode_min)*(vecmin(v(b)) lt vnode_min)
let vnode_max = vecmax(v(t))
let vnode_max = vnode_max + (vecmax(v(b)) - vnode_max)*(vecmax(v(b)) gt vnode_max)

* ---- gate-source levels of the NMOS switches against their lower terminal, cycles 3 and 4
let w = (time ge 84n)*(time le 99.9n) + (time ge 104n)*(time le 119.9n)
let w = w + (time ge 124n)*(time le 139.9n) + (time ge 144n)*(time le 159.9n)
let von_min = 99
let voff_max = -99
let hv = vdd/2
* tpn: lower terminal of T and VIN
let vgs = v(xcell.g_tpn) - (v(t)*(v(t) le v(vin)) + v(vin)*(v(t) gt v(vin)))
let son = (v(xcell.in_tpn) gt hv)
let t_on = vecmin(vgs + 99*(1 - w*son))
let t_off = vecmax(vgs - 99*(1 - w*(1 - son)))
let von_tpn = t_on
let von_min = von_min + (t_on - von_min)*(t_on lt von_min)
let voff_max = voff_max + (t_off - voff_max)*(t_off gt voff_max)
* to: lower terminal of T and VOUT
let vgs = v(xcell.g_to) - (v(t)*(v(t) le v(vout)) + v(vout)*(v(t) gt v(vout)))
let son = (v(xcell.in_to) gt hv)
let t_on = vecmin(vgs + 99*(1 - w*son))
let t_off = vecmax(vgs - 99*(1 - w*(1 - son)))
let von_to = t_on
let von_min = von_min + (t_on - von_min)*(t_on lt von_min)
let voff_max = voff_max + (t_off - voff_max)*(t_off gt voff_max)
* bi: lower terminal of B and VIN
let vgs = v(xcell.g_bi) - (v(b)*(v(b) le v(vin)) + v(vin)*(v(b) gt v(vin)))
let son = (v(xcell.in_bi) gt hv)
let t_on = vecmin(vgs + 99*(1 - w*son))
let t_off = vecmax(vgs - 99*(1 - w*(1 - son)))
let von_bi = t_on
let von_min = von_min + (t_on - von_min)*(t_on lt von_min)
let voff_max = voff_max + (t_off - voff_max)*(t_off gt voff_max)
* bo: lower terminal of B and VOUT
let vgs = v(xcell.g_bo) - (v(b)*(v(b) le v(vout)) + v(vout)*(v(b) gt v(vout)))
let son = (v(xcell.in_bo) gt hv)
let t_on = vecmin(vgs + 99*(1 - w*son))
let t_off = vecmax(vgs - 99*(1 - w*(1 - son)))
let von_bo = t_on
let von_min = von_min + (t_on - von_min)*(t_on lt von_min)
let voff_max = voff_max + (t_off - voff_max)*(t_off gt voff_max)
* bg: lower terminal of B and 0
let vgs = v(xcell.g_bg) - (v(b)*(v(b) le 0))
let son = (v(xcell.in_bg) gt hv)
let t_on = vecmin(vgs + 99*(1 - w*son))
let t_off = vecmax(vgs - 99*(1 - w*(1 - son)))
let von_bg = t_on
let von_min = von_min + (t_on - von_min)*(t_on lt von_min)
let voff_max = voff_max + (t_off - voff_max)*(t_off gt voff_max)
* bl: lower terminal of B and BNEXT
let vgs = v(xcell.g_bl) - (v(b)*(v(b) le v(bnext)) + v(bnext)*(v(b) gt v(bnext)))
let son = (v(xcell.in_bl) gt hv)
let t_on = vecmin(vgs + 99*(1 - w*son))
let t_off = vecmax(vgs - 99*(1 - w*(1 - son)))
let von_bl = t_on
let von_min = von_min + (t_on - von_min)*(t_on lt von_min)
let voff_max = voff_max + (t_off - voff_max)*(t_off gt voff_max)
let fail = fail + (von_min gt 98) + (voff_max lt -98)

* ---- break-before-make at the gates (2:1 terms only), cycle 3: A -> B at 100 ns, B -> A at 120 ns
let dead = 99
if pos = 0
  let tppoff = -1
  let tooff = -1
  let booff = -1
  let bgoff = -1
  let tppon = -1
  let toon = -1
  let boon = -1
  let bgon = -1
  let gtpp = v(xcell.g_tpp) - v(vin)
  let gto = v(xcell.g_to) - v(vout)
  let gbo = v(xcell.g_bo) - v(vout)
  let gbg = v(xcell.g_bg)
  meas tran tppoff when gtpp=-0.5 rise=1 td=99n
  meas tran toon when gto=0.5 rise=1 td=99n
  meas tran booff when gbo=0.5 fall=1 td=99n
  meas tran bgon when gbg=0.5 rise=1 td=99n
  meas tran tooff when gto=0.5 fall=1 td=119n
  meas tran tppon when gtpp=-0.5 fall=1 td=119n
  meas tran bgoff when gbg=0.5 fall=1 td=119n
  meas tran boon when gbo=0.5 rise=1 td=119n
  let fail = fail + (tppoff lt 0) + (toon lt 0) + (booff lt 0) + (bgon lt 0)
  let fail = fail + (tooff lt 0) + (tppon lt 0) + (bgoff lt 0) + (boon lt 0)
  let d1 = toon - tppoff
  let d2 = bgon - booff
  let d3 = tppon - tooff
  let d4 = boon - bgoff
  let dead = d1
  let dead = dead + (d2 - dead)*(d2 lt dead)
  let dead = dead + (d3 - dead)*(d3 lt dead)
  let dead = dead + (d4 - dead)*(d4 lt dead)
  let dead = dead*1e9
end

if fail > 0
  echo "a measurement failed: no figures"
  quit 1
end
echo "iout_ma = $&iout_ma"
echo "iin_ma = $&iin_ma"
echo "vnode_min_v = $&vnode_min"
echo "vnode_max_v = $&vnode_max"
echo "von_min_v = $&von_min"
echo "voff_max_v = $&voff_max"
echo "e_drive_pj = $&e_drive"
if von_tpn lt 90
  echo "von_tpn_v = $&von_tpn"
end
if von_to lt 90
  echo "von_to_v = $&von_to"
end
if von_bi lt 90
  echo "von_bi_v = $&von_bi"
end
if von_bo lt 90
  echo "von_bo_v = $&von_bo"
end
if von_bg lt 90
  echo "von_bg_v = $&von_bg"
end
if von_bl lt 90
  echo "von_bl_v = $&von_bl"
end
if pos = 0
  echo "deadtime_min_ns = $&dead"
end
.endc
.end
