drv_rsbd: drv_rsbd_n (nu=2.4) on a 120 um hv switch and drv_rsbd_p on a 460 um TP_P, IN 25 MHz, VDRV ideal at 2*vdd
* Bench of the switch drivers: copies 1..4 are drv_rsbd_n on the 120 um switch of TO and BO,
* copies 5, 6 drv_rsbd_p on TP_P; each copy has its own VDD and VDRV sources (energy is taken from
* copy 1, and from copy 5 for the P driver). VDRV ramps up from 0 in 2..7 ns, as from the
* pump at power-up, so the first cycle (IN rising at 10 ns) is a start-up cycle; the figures come
* from cycles 2 and 3 (IN rising at 50 and 90 ns, 50 % at +0.05 ns, high 20 ns, period 40 ns).
*   1 eq      plate 100 pF and rail 1 nF both at 1.1 V (rail fed by 5 ohm from 1.1 V): on and off
*             levels, in-to-gate delay, energy a cycle
*   2 step    the plate is grounded while off, the rail stays at 1.1 V: terminals unequal (SA = 0,
*             SB = 1.1 V) at every turn-on
*   3 class3  while off the plate is grounded (as B in 2:1 phase B), then lifted to 1.4 V 0.5 ns
*             before turn-on (as B after TP_P closes): the on level when the plate meets the rail
*             from above
*   4 dis     one on-off cycle, then VDRV ramped to 0 (130..180 ns) with IN low, then plate and
*             rail discharged to 0 (200..260 ns) and released: G must stay at VSS (disable state)
* Figures: von_min_v = lowest G - min(SA,SB) from 3 ns after IN rises to IN's fall, voff_max_v =
* highest G - min(SA,SB) from 3 ns after IN falls to its next rise (copies 1 and 3, cycles 2, 3);
* t_in_gate_ns = IN at 50 % to G at 50 % of its on step (t_in_gate_off_ns the same for the fall);
* e_toggle_pj = energy from VDD and VDRV of copy 1 over one on-off cycle; vdev_max_v = largest |V|
* between any two of g, d, s of every device of the driver and switch in copies 1, 3, 4 over the
* whole run. Copy 2: vstep_gs_max_v (highest G - SA in cycle 2), vstep_gs_end_v (at its end),
* vdev_step_max_v. Copy 4: vdis_max_v = highest G (to VSS) once VDRV is gone. ron_n_ohm: copy 1's
* switch with 10 mA through it (55.5..67.5 ns), at its driver's gate level.
* P driver: t_in_gate_p_ns, t_in_gate_p_off_ns (IN 50 % to G at VIN/2), e_toggle_p_pj (energy from
* VDD, VDRV and the driver's VIN supply over one on-off cycle at VIN = vinp, default 2.6 V),
* ron_p_ohm (copy 6, VIN 1.7 V, 10 mA), vdev_p_max_v (copies 5 and 6).

.model swaux sw vt=0.5 vh=0.1 ron=20 roff=1e10

vin1 in1 0 pulse(0 {vdd} 10n 0.1n 0.1n 19.9n 40n)
vin2 in2 0 pulse(0 {vdd} 10n 0.1n 0.1n 19.9n 40n)
vin3 in3 0 pulse(0 {vdd} 10n 0.1n 0.1n 19.9n 40n)
vin4 in4 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
vrail rail 0 1.1

* ---- copy 1: equal terminals
vdd1 vdd1 0 {vdd}
vdrv1 vdrv1 0 pwl(0 0 2n 0 7n {2*vdd})
xd1 in1 vdd1 vdrv1 0 sa1 sb1 g1 drv_rsbd_n nu=2.4 kb=1.6
xsw1 sa1 g1 sb1 0 sg13_hv_nmos w=120u l=0.45u ng=12 as=25p ad=23p ps=146u pd=133u
cgw1 g1 0 20f
cpl1 sa1 0 100p
crl1 sb1 0 1n
rrl1 sb1 rail 5

* ---- copy 2: plate at 0 V, rail at 1.1 V before the first turn-on
vdd2 vdd2 0 {vdd}
vdrv2 vdrv2 0 pwl(0 0 2n 0 7n {2*vdd})
xd2 in2 vdd2 vdrv2 0 sa2 sb2 g2 drv_rsbd_n nu=2.4 kb=1.6
xsw2 sa2 g2 sb2 0 sg13_hv_nmos w=120u l=0.45u ng=12 as=25p ad=23p ps=146u pd=133u
cgw2 g2 0 20f
cpl2 sa2 0 100p
crl2 sb2 0 1n
rrl2 sb2 rail 5
* the plate is grounded while off (0.5 ns after IN falls to 0.5 ns before it rises)
vctl2 ctl2 0 pulse(0 1 30.5n 0.1n 0.1n 18.8n 40n)
saux2 sa2 0 ctl2 0 swaux

* ---- copy 3: plate grounded while off, lifted to 1.4 V just before turn-on
vdd3 vdd3 0 {vdd}
vdrv3 vdrv3 0 pwl(0 0 2n 0 7n {2*vdd})
xd3 in3 vdd3 vdrv3 0 sa3 sb3 g3 drv_rsbd_n nu=2.4 kb=1.6
xsw3 sa3 g3 sb3 0 sg13_hv_nmos w=120u l=0.45u ng=12 as=25p ad=23p ps=146u pd=133u
cgw3 g3 0 20f
cpl3 sa3 0 100p
crl3 sb3 0 1n
rrl3 sb3 rail 5
* the plate's other switches (BG, then TP_P): on from 1 ns after IN falls to 0.6 ns before it rises
vctl3 ctl3 0 pulse(0 1 31n 0.1n 0.1n 18.3n 40n)
vaux3 aux3 0 pulse(0 1.4 41n 0.5n 0.5n 8.5n 40n)
saux3 sa3 aux3 ctl3 0 swaux

* ---- copy 4: disable
vdd4 vdd4 0 {vdd}
vdrv4 vdrv4 0 pwl(0 0 2n 0 7n {2*vdd} 130n {2*vdd} 180n 0)
xd4 in4 vdd4 vdrv4 0 sa4 sb4 g4 drv_rsbd_n nu=2.4 kb=1.6
xsw4 sa4 g4 sb4 0 sg13_hv_nmos w=120u l=0.45u ng=12 as=25p ad=23p ps=146u pd=133u
cgw4 g4 0 20f
cpl4 sa4 0 100p
crl4 sb4 0 1n
* the rail is fed until 200 ns; both nodes are grounded from 200 to 260 ns (pdown), then float
vctl4a ctl4a 0 pwl(0 1 200n 1 200.1n 0)
vctl4b ctl4b 0 pwl(0 0 200n 0 200.1n 1 260n 1 260.1n 0)
sfeed4 sb4 rail ctl4a 0 swaux
sdisa4 sa4 0 ctl4b 0 swaux
sdisb4 sb4 0 ctl4b 0 swaux

.option rshunt=1e12
* ---- copy 5: drv_rsbd_p on its 460 um TP_P at VIN = vinp (energy, delay); the driver's supply
* (SA) and the switch's VIN side are fed by separate sources at the same voltage, so that the
* energy counts the driver alone (from VDD, VDRV and the supply SA)
.param vinp=2.6
vin5 in5 0 pulse(0 {vdd} 10n 0.1n 0.1n 19.9n 40n)
vdd5 vdd5 0 {vdd}
vsup5 vsup5 0 {vinp}
vdrv5 vdrv5 0 pwl(0 0 2n 0 7n {2*vdd})
vsw5 vsw5 0 {vinp}
xd5 in5 vdd5 vdrv5 0 vsup5 t5 g5 drv_rsbd_p
xsw5 t5 g5 vsw5 vsw5 sg13_hv_pmos w=460u l=0.4u ng=46 as=92p ad=88p ps=560u pd=520u
cgw5 g5 0 40f
cpl5 t5 0 100p

* ---- copy 6: drv_rsbd_p and TP_P at VIN = 1.7 V (bottom of 4:3): on-resistance with 10 mA drawn
* from T during cycle 2 (55.5..67.5 ns)
vin6 in6 0 pulse(0 {vdd} 10n 0.1n 0.1n 19.9n 40n)
vdd6 vdd6 0 {vdd}
vsup6 vsup6 0 1.7
vdrv6 vdrv6 0 pwl(0 0 2n 0 7n {2*vdd})
xd6 in6 vdd6 vdrv6 0 vsup6 t6 g6 drv_rsbd_p
xsw6 t6 g6 vsup6 vsup6 sg13_hv_pmos w=460u l=0.4u ng=46 as=92p ad=88p ps=560u pd=520u
cgw6 g6 0 40f
cpl6 t6 0 100p
iload6 t6 0 pwl(0 0 55n 0 55.5n 10m 67.5n 10m 68n 0)
* and the NMOS switch of copy 1 carries 10 mA from SA to SB over the same window
iload1 0 sa1 pwl(0 0 55n 0 55.5n 10m 67.5n 10m 68n 0)

.ic v(t5)={vinp} v(t6)=1.7
.ic v(sa1)=1.1 v(sb1)=1.1 v(sa2)=0 v(sb2)=1.1 v(sa3)=1.4 v(sb3)=1.1 v(sa4)=1.1 v(sb4)=1.1

.save v(in1) v(in2) v(in3) v(in4) v(g1) v(g2) v(g3) v(g4) v(sa1) v(sa2) v(sa3) v(sa4)
.save v(sb1) v(sb2) v(sb3) v(sb4) v(vdd1) v(vdd2) v(vdd3) v(vdd4) v(vdrv1) v(vdrv2) v(vdrv3) v(vdrv4)
.save i(vdd1) i(vdrv1) i(vdd5) i(vsup5)
.save v(in5) v(in6) v(g5) v(g6) v(t5) v(t6) v(vsup5) v(vsw5) v(vsup6) v(vdd5) v(vdd6)
.save v(xd5.s1) v(xd5.s2) v(xd6.s1) v(xd6.s2)
.save v(xd5.inb) v(xd5.inp) v(xd5.x1) v(xd5.xb1) v(xd5.x) v(xd5.xb) v(xd5.g0) v(xd5.g1)
.save v(xd6.inb) v(xd6.inp) v(xd6.x1) v(xd6.xb1) v(xd6.x) v(xd6.xb) v(xd6.g0) v(xd6.g1)
.save v(vdrv5) v(vdrv6) i(vdrv5)
.save v(xd1.inb) v(xd1.inp) v(xd1.x) v(xd1.xb) v(xd1.da) v(xd1.db) v(xd1.dc) v(xd1.d) v(xd1.na) v(xd1.nb) v(xd1.nc) v(xd1.dn) v(xd1.tp) v(xd1.bt) v(xd1.xg) v(xd1.m) v(xd1.dnb)
.save v(xd2.inb) v(xd2.inp) v(xd2.x) v(xd2.xb) v(xd2.da) v(xd2.db) v(xd2.dc) v(xd2.d) v(xd2.na) v(xd2.nb) v(xd2.nc) v(xd2.dn) v(xd2.tp) v(xd2.bt) v(xd2.xg) v(xd2.m) v(xd2.dnb)
.save v(xd3.inb) v(xd3.inp) v(xd3.x) v(xd3.xb) v(xd3.da) v(xd3.db) v(xd3.dc) v(xd3.d) v(xd3.na) v(xd3.nb) v(xd3.nc) v(xd3.dn) v(xd3.tp) v(xd3.bt) v(xd3.xg) v(xd3.m) v(xd3.dnb)
.save v(xd4.inb) v(xd4.inp) v(xd4.x) v(xd4.xb) v(xd4.da) v(xd4.db) v(xd4.dc) v(xd4.d) v(xd4.na) v(xd4.nb) v(xd4.nc) v(xd4.dn) v(xd4.tp) v(xd4.bt) v(xd4.xg) v(xd4.m) v(xd4.dnb)

.control
set num_threads=1
tran 20p 400n
let fail = 0

* ---- largest |V| between any two of g, d, s of every device, copy by copy
foreach k 1 2 3 4
  set n_in = in{$k}
  set n_vdd = vdd{$k}
  set n_vdrv = vdrv{$k}
  set n_sa = sa{$k}
  set n_sb = sb{$k}
  set n_g = g{$k}
  set n_inb = xd{$k}.inb
  set n_inp = xd{$k}.inp
  set n_x = xd{$k}.x
  set n_xb = xd{$k}.xb
  set n_da = xd{$k}.da
  set n_db = xd{$k}.db
  set n_dc = xd{$k}.dc
  set n_d = xd{$k}.d
  set n_na = xd{$k}.na
  set n_nb = xd{$k}.nb
  set n_nc = xd{$k}.nc
  set n_dn = xd{$k}.dn
  set n_tp = xd{$k}.tp
  set n_bt = xd{$k}.bt
  set n_xg = xd{$k}.xg
  set n_dnb = xd{$k}.dnb
  set n_m = xd{$k}.m
  let vdev = 0
  let t = vecmax(abs(v($n_bt)-v($n_dn)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_bt)-v($n_g)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_bt)-v($n_inb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_bt)-v($n_sb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_bt)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_d)-v($n_bt)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_d)-v($n_dc)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_d)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_d)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_da)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_da)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_da)-v($n_xb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_db)-v($n_da)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_db)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_db)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_dc)-v($n_db)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_dc)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_dc)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_dn)-v($n_nc)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_dn)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_dn)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_dnb)-v($n_dn)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_dnb)-v($n_g)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_dnb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_g)-v($n_m)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_g)-v($n_sb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_g)-v($n_vdd)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_g)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_g)-v($n_xg)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_in)-v($n_vdd)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_in)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_inb)-v($n_in)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_inb)-v($n_vdd)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_inb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_inp)-v($n_inb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_inp)-v($n_vdd)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_inp)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_m)-v($n_dn)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_m)-v($n_inb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_m)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_na)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_na)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_na)-v($n_x)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_nb)-v($n_na)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_nb)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_nb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_nc)-v($n_nb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_nc)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_nc)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_sa)-v($n_g)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_sa)-v($n_sb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_tp)-v($n_g)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_tp)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_vdd)-v($n_m)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_vdrv)-v($n_dnb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_vdrv)-v($n_m)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_x)-v($n_inp)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_x)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_x)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_x)-v($n_xb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_xb)-v($n_inb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_xb)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_xb)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_xg)-v($n_bt)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_xg)-v($n_d)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_xg)-v($n_tp)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  let t = vecmax(abs(v($n_xg)-v($n_vdrv)))
  let vdev = vdev + (t - vdev)*(t gt vdev)
  set nm = vdev{$k}
  let $nm = vdev
end
let vdev_max = vdev1
let vdev_max = vdev_max + (vdev3 - vdev_max)*(vdev3 gt vdev_max)
let vdev_max = vdev_max + (vdev4 - vdev_max)*(vdev4 gt vdev_max)

* ---- the same for drv_rsbd_p and TP_P, copies 5 and 6 (the switch's VIN side is at SA's voltage)
let vdevp = 0
foreach k 5 6
  set n_in = in{$k}
  set n_vdd = vdd{$k}
  set n_vdrv = vdrv{$k}
  set n_g = g{$k}
  set n_t = t{$k}
  set n_sa = vsup{$k}
  set n_inb = xd{$k}.inb
  set n_inp = xd{$k}.inp
  set n_x1 = xd{$k}.x1
  set n_xb1 = xd{$k}.xb1
  set n_x = xd{$k}.x
  set n_xb = xd{$k}.xb
  set n_g0 = xd{$k}.g0
  set n_g1 = xd{$k}.g1
  set n_s1 = xd{$k}.s1
  set n_s2 = xd{$k}.s2
  let t = vecmax(abs(v($n_g)-v($n_g1)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_g)-v($n_sa)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_g)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_g0)-v($n_sa)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_g0)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_g0)-v($n_xb)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_g1)-v($n_g0)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_g1)-v($n_sa)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_g1)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_in)-v($n_vdd)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_in)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_inb)-v($n_in)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_inb)-v($n_vdd)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_inb)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_inp)-v($n_inb)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_inp)-v($n_vdd)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_inp)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_s1)-v($n_vdrv)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_s1)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_s1)-v($n_x1)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_s2)-v($n_vdrv)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_s2)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_s2)-v($n_xb1)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_t)-v($n_g)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_t)-v($n_sa)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_x)-v($n_s1)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_x)-v($n_sa)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_x)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_x)-v($n_xb)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_x1)-v($n_inp)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_x1)-v($n_vdrv)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_x1)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_x1)-v($n_xb1)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_xb)-v($n_inb)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_xb)-v($n_s2)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_xb)-v($n_sa)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_xb)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_xb1)-v($n_inb)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_xb1)-v($n_vdrv)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
  let t = vecmax(abs(v($n_xb1)))
  let vdevp = vdevp + (t - vdevp)*(t gt vdevp)
end

* ---- gate-source level against the lower terminal, copies 1 and 3, cycles 2 and 3
let vgs1 = v(g1) - (v(sa1)*(v(sa1) le v(sb1)) + v(sb1)*(v(sa1) gt v(sb1)))
let vgs3 = v(g3) - (v(sa3)*(v(sa3) le v(sb3)) + v(sb3)*(v(sa3) gt v(sb3)))
let won = 99
let woff = -99
meas tran on1a min vgs1 from=53n to=70n
meas tran on1b min vgs1 from=93n to=110n
meas tran on3a min vgs3 from=53n to=70n
meas tran on3b min vgs3 from=93n to=110n
meas tran off1a max vgs1 from=73n to=90n
meas tran off1b max vgs1 from=113n to=130n
meas tran off3a max vgs3 from=73n to=90n
meas tran off3b max vgs3 from=113n to=130n
let von_min = min(min(on1a, on1b), min(on3a, on3b))
let voff_max = max(max(off1a, off1b), max(off3a, off3b))
let fail = fail + (von_min eq 0) + (voff_max eq 0)

* ---- in-to-gate delay (copy 1, second cycle) and energy a cycle
let goff = -99
let gon = -99
meas tran goff find v(g1) at=49.9n
meas tran gon find v(g1) at=69.5n
let gmid = (goff + gon)/2
let tg = -1
meas tran tg when v(g1)=$&gmid rise=1 td=50n
let fail = fail + (goff lt -98) + (gon lt -98) + (tg lt 0)
let t_in_gate = (tg - 50.05e-9)*1e9
let tf = -1
meas tran tf when v(g1)=$&gmid fall=1 td=70n
let fail = fail + (tf lt 0)
let t_in_gate_off = (tf - 70.05e-9)*1e9
let pwr = -v(vdd1)*i(vdd1) - v(vdrv1)*i(vdrv1)
let e_cyc = -1
meas tran e_cyc integ pwr from=50n to=90n
let fail = fail + (e_cyc le 0)
let e_toggle = e_cyc*1e12
let vgon = gon - 1.1

* ---- NMOS on-resistance (copy 1, 120 um, 10 mA, at 67 ns)
let ron_n = -1
let dvn = v(sa1) - v(sb1)
meas tran ron_n find dvn at=67n
let fail = fail + (ron_n le 0)
let ron_n = ron_n/10m

* ---- drv_rsbd_p: delay, energy a cycle at VIN = vinp (copy 5), on-resistance at 1.7 V (copy 6)
let gpoff = -99
meas tran gpoff find v(g5) at=49.9n
let gpmid = gpoff/2
let tgp = -1
meas tran tgp when v(g5)=$&gpmid fall=1 td=50n
let tgpf = -1
meas tran tgpf when v(g5)=$&gpmid rise=1 td=70n
let fail = fail + (gpoff lt -98) + (tgp lt 0) + (tgpf lt 0)
let t_in_gate_p = (tgp - 50.05e-9)*1e9
let t_in_gate_p_off = (tgpf - 70.05e-9)*1e9
let pwrp = -v(vdd5)*i(vdd5) - v(vsup5)*i(vsup5) - v(vdrv5)*i(vdrv5)
let e_cycp = -1
meas tran e_cycp integ pwrp from=50n to=90n
let fail = fail + (e_cycp le 0)
let e_toggle_p = e_cycp*1e12
let ron_p = -1
let dvp = v(vsup6) - v(t6)
meas tran ron_p find dvp at=67n
let fail = fail + (ron_p le 0)
let ron_p = ron_p/10m

* ---- copy 2: unequal terminals at the first turn-on
let vgsa2 = v(g2) - v(sa2)
let vstep = -99
meas tran vstep max vgsa2 from=50n to=70n
let vstep_end = -99
meas tran vstep_end find vgsa2 at=69.5n
let fail = fail + (vstep lt -98) + (vstep_end lt -98)

* ---- copy 4: disable, VDRV gone from 180 ns, nodes discharged at 200..260 ns
let vdis = -99
meas tran vdis max v(g4) from=180n to=400n
let fail = fail + (vdis lt -98)

if fail > 0
  echo "a measurement failed: no figures"
  quit 1
end
echo "von_min_v = $&von_min"
echo "voff_max_v = $&voff_max"
echo "t_in_gate_ns = $&t_in_gate"
echo "t_in_gate_off_ns = $&t_in_gate_off"
echo "e_toggle_pj = $&e_toggle"
echo "vdev_max_v = $&vdev_max"
echo "vgon_eq_v = $&vgon"
echo "vstep_gs_max_v = $&vstep"
echo "vstep_gs_end_v = $&vstep_end"
echo "vdev_step_max_v = $&vdev2"
echo "vdis_max_v = $&vdis"
echo "ron_n_ohm = $&ron_n"
echo "t_in_gate_p_ns = $&t_in_gate_p"
echo "t_in_gate_p_off_ns = $&t_in_gate_p_off"
echo "e_toggle_p_pj = $&e_toggle_p"
echo "ron_p_ohm = $&ron_p"
echo "vdev_p_max_v = $&vdevp"
.endc
.end
