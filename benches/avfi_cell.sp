avfi_cell: one rational cell through its clkgen, VDRV from the pump loaded as by six cells (pos 0: 2:1 at VIN 2.6 V)
* One avfi_cell and its clkgen; TOG rises every 20 ns from 20 ns (one cell toggle a 20 ns phase,
* 25 MHz cycles: the fastest the loop fires a cell), from 160 ns on it stays low (idle window).
* VDRV comes from a vdrv_pump (CLK 50 MHz, TOG 6 ns after each CLK rise as the strobe-to-toggle
* path puts it), started at its monitor's rising level, and loaded by five more copies of this
* cell's own VDRV current (a six-cell firing in every cycle, the worst the pump meets).
* A replica of TP_P's driver with its own VIN source, on a 360 um PMOS gate, gives TP_P's drive
* energy from VIN (the cell's own cannot be told apart from the power path's VIN current).
* Parameter pos picks the cell's terms (the decode of docs/ports.md):
*   0  2:1 (any position), VIN = vin (2.6 V; also run at 3.3 V): A tpp, bo / B to, bg
*   1  4:3 position 1, VIN = vin (1.7 V; also run at 2.5 V): A tpp, bo / B to, bl (BNEXT = B2)
*   2  3:4 position 1, VIN = vin (1.0 V; also run at 1.7 V): A tpn, bg / B to, bl (BNEXT = B2)
* BNEXT, the next cell's bottom plate (below, at the sources): in 2:1 a source behind 10 ohm that
* swings 0 / 1.2 V as a neighbour in the other phase; in 4:3 and 3:4 a floating plate under the
* next cell's capacitor in this cell's phase B, held at u (VIN/4 in 4:3) or 2u (u = VIN/3 in 3:4)
* otherwise. VOUT ideal 1.1 V.
* Figures (benches/avfi_cell_post.py, from the raw file and the simulated netlist; cycles 3 and 4,
* 80..160 ns, four toggles):
*   e_toggle_pj = e_vdd_pj + e_clk_pj + e_vdrv_pj + e_vin_pj, a cell toggle:
*     e_vdd_pj   from the cell's VDD pin (decode, shifters); e_clk_pj from clkgen's VDD
*     e_vdrv_pj  the cell's VDRV charge at 2*VDD (what a doubler costs VDD), less what the
*                bootstrap capacitors of the five drv_rsbd_n store more at 160 ns than at 80 ns
*                (dq_cb_pc: the idle ones hang on VDRV and follow the pump's band; dvdrv_window_mv
*                is VDRV's change over the window); e_pump_pj: the pump's VDD energy over the
*                window / 6 / 4, for comparison only (it counts the storage capacitor's swing too)
*     e_vin_pj   the replica TP_P driver's VIN energy
*   von_min_v (von_<s>_v)  lowest gate level above the conducting (lower) terminal of each
*                selected NMOS switch, from 3.5 ns after its phase starts to the phase's end
*   voff_max_v  highest gate level above the lower terminal while a switch is off
*   deadtime_min_ns  break-before-make at the gates, every phase change of cycles 2..4
*   t_tog_gate_ns    TOG rise to the last selected switch of the new phase on (gate 0.5 V beyond)
*   vnode_min_v, vnode_max_v  plates T and B over the run;  vdev_max_v  largest |Vgs|, |Vgd|,
*                |Vds| of every hv device of the cell (switches and drivers) over the run
*   vdrv_min_v  lowest VDRV over the measured cycles;  iout_ma, iin_ma  mean VOUT, VIN currents
*   i_idle_vdd_ua  VDD current of cell and clkgen with TOG idle, 180..260 ns (the pump's idle
*                current is the pump bench's)
* Runs (extracted cell; signoff sim signoff/scsupply.toml avfi_cell --corner C --at pos=P --at vin=V
* --out build/helperB/n9_C_pP_V, one run each): the clkgen of the bottom plates first (PX1 and PX3,
* then PX2 one RC step later), against "was", the same bench and pump on the order 1, 2, 3 (a copy
* of the tree with the old clkgen: build/helperB/oldtree/build/o7_C_pP_V):
*   point           corner   B min (V)     T max (V)    dev max (V)    dead time (ns)  TOG->gate (ns)  e_toggle (pJ)  on level (V)
*                            was   now     was   now    was    now     was   now       was   now       was   now      was   now
*   2:1, VIN 2.6    tt       -0.11 -0.11   2.61  2.61   2.786  2.789   0.79  0.74      4.95  4.14      9.27  9.16     1.90  1.90
*                   ss_cold  -0.09 -0.09   2.62  2.64   2.794  2.802   1.23  1.10      7.01  6.00      7.80  7.72     1.71  1.71
*                   ff_hot   -0.12 -0.12   2.61  2.61   2.901  2.901   0.54  0.50      3.84  3.24      11.3  11.2     2.04  2.04
*   2:1, VIN 3.3    tt       -0.21 -0.21   3.32  3.32   3.513  3.514   0.80  0.74      4.92  4.13      11.2  11.1     1.90  1.90
*                   ss_cold  -0.14 -0.14   3.32  3.33   3.495  3.503   1.23  1.10      6.98  5.99      9.64  9.58     1.71  1.71
*                   ff_hot   -0.26 -0.26   3.32  3.32   3.557  3.558   0.54  0.50      3.82  3.24      13.3  13.1     2.03  2.05
*   4:3 p1, VIN 2.5 tt       -0.15 +0.54   2.51  2.72   2.690  2.713   1.92  1.30      4.96  4.12      9.70  9.61     1.90  1.90
*                   ss_cold  -0.19 +0.02   2.63  2.86   2.688  2.850   2.58  1.97      7.01  5.99      8.25  8.07     1.72  1.70
*                   ff_hot   -0.16 +0.54   2.51  2.65   2.823  2.836   1.42  0.88      3.84  3.24      11.7  11.5     2.04  2.04
*   3:4 p1, VIN 1.7 tt       -0.45 -0.11   2.40  2.58   2.736  2.732   0.90  0.85      4.60  4.13      8.23  8.10     1.88  1.89
*                   ss_cold  -0.48 -0.10   2.52  2.64   2.693  2.694   1.36  1.24      6.71  6.00      6.70  6.60     1.66  1.67
*                   ff_hot   -0.45 -0.12   2.27  2.52   2.844  2.831   0.59  0.55      3.53  3.16      10.8  10.6     2.10  2.10
*   In 2:1 B's dip entering phase B is TO's charge-sharing current through BG: B = -I*R_BG (tt,
*   VIN 3.3 V: 17 mA through 12.6 ohm, 1.0 ns after TO's gate is 0.5 V above VOUT), so BI sees
*   VIN - B = 3.51 V whatever the order; dev max at ss_cold is the TP_P driver's stage 2 (xb1
*   kicked below VSS with x2 at VIN, 3.50 V), then BI (3.44 V). The on level at ss_cold (1.66 to
*   1.71 V) was below 1.8 V before and is unchanged. T max rises in 4:3 and 3:4: with the link
*   closed first, the two linked plates ride between two top switches that close together, and
*   the faster one moves them (TP_P's drain-to-well junction up to 0.36 V forward at 4:3, 2.5 V).
.param pos=0 vin={pos == 0 ? 2.6 : (pos == 1 ? 1.7 : 1.0)}
.param u={pos == 1 ? vin/4 : vin/3}
.param bn_a={pos == 0 ? 0 : (pos == 1 ? u : 2*u)}
.param bn_b={pos == 0 ? 1.2 : (pos == 1 ? 2*u : u)}
.csparam pos={pos}
.csparam vin={vin}
.param s_a_tpp={pos == 2 ? 0 : vdd}
.param s_a_bo={pos == 2 ? 0 : vdd}
.param s_a_tpn={pos == 2 ? vdd : 0}
.param s_a_bg={pos == 2 ? vdd : 0}
.param s_b_bg={pos == 0 ? vdd : 0}
.param s_b_bl={pos == 0 ? 0 : vdd}

vvin vin 0 {vin}
vvout vout 0 1.1
vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vvddp vddp 0 {vdd}
vvinr vinr 0 {vin}
* pump: CLK 50 MHz (rises at 14, 34, ... ns), EN high; VDRV starts at 2*VDD - 0.1 V
vclk clk 0 pulse(0 {vdd} 14n 50p 50p 9.95n 20n)
xpump vddp 0 clk vddp vdrv rdy vdrv_pump
vmdrv vdrv vdrvc 0
fsix vdrv 0 vmdrv 5
* clkgen: reset released at 2 ns, TOG at 20, 40, ... 140 ns (the last toggle), idle after
vrst rstb 0 pwl(0 0 2n 0 2.05n {vdd})
vtog tog 0 pwl(0 0 20n 0 20.05n {vdd} 23.05n {vdd} 23.10n 0 40n 0 40.05n {vdd} 43.05n {vdd} 43.10n 0 60n 0 60.05n {vdd} 63.05n {vdd} 63.10n 0 80n 0 80.05n {vdd} 83.05n {vdd} 83.10n 0 100n 0 100.05n {vdd} 103.05n {vdd} 103.10n 0 120n 0 120.05n {vdd} 123.05n {vdd} 123.10n 0 140n 0 140.05n {vdd} 143.05n {vdd} 143.10n 0)
xclk tog rstb 0 vddc 0 pa1 pa2 pa3 pb1 pb2 pb3 clkgen
* BNEXT, 2:1 (pos 0; bl never closes): a 10-ohm source, phase A level until 20.25 ns, phase B
* level until 40.25 ns (mid non-overlap), as a neighbour in the other phase.
* BNEXT, 4:3 and 3:4 (pos 1, 2): the next cell's bottom plate, a floating node as in the cascade.
* It is held at bn_a through 10 ohm (the next cell linked onward, its top plate at VOUT) except
* while this cell's phase B runs (PB1 high: the first enable of a phase to rise, and it falls with
* the others); then it floats under the next cell's flying capacitor (100 pF, ideal, 1 pF from
* each plate to VSS), whose top tn is taken to VIN by the next cell's phase-B top switch (a real
* TP_P in 4:3, TP_N in 3:4) as this cell's TO closes; in phase A tn is taken back to VOUT (20 ohm,
* on as this cell's phase-A top switch). An ideal BNEXT (a source behind 10 ohm, until the third
* cut) held B wherever bl closed: it showed B following T below VSS until bl closed (-0.45 V at
* 3:4 position 1, VIN 1.7 V, tt; -0.35 V in the whole circuit), but not what a link does to two
* floating plates, which move together as the two top plates close (on the old class order this
* bench gives the same -0.45 V; bottom plates first, -0.10 V, where the ideal source would have
* held B at once and shown no T excursion).
.param kn={pos == 0 ? 0 : 1} kp={pos == 1 ? 1 : 0} kq={pos == 2 ? 1 : 0}
vbn bnsrc 0 pulse({bn_a} {pos == 0 ? bn_b : bn_a} 20.2n 0.1n 0.1n 19.9n 40n)
bbn bnext bnsrc i=(v(bnext)-v(bnsrc))*0.1*(1 - kn*min(max(v(pb1)/vdd, 0), 1))
vvinn vinn 0 {vin}
vvoutn voutn 0 1.1
cnext tn bnext 100p
* the next cell's plates to VSS: about 1 pF each, as this cell's B (0.69 pF of wiring in its
* extraction and four switches' junctions); they take the charge a driver's bootstrap capacitor draws
cbnp bnext 0 1p
ctnp tn 0 1p
* the next cell's phase-B top switch, sized as in every cell, its gate following this cell's TO gate
* (same class, same edge): in 3:4 TP_N, its gate at TO's gate-to-VOUT level above VIN; in 4:3 TP_P,
* its gate from VIN to VSS as TO's gate rises 2 V above VOUT
bgn gn2 0 v=kq*(v(xcell.g_to)-v(vout)+v(vinn))
bgp gp2 0 v=v(vinn)*(1 - kp*min(max((v(xcell.g_to)-v(vout))/2, 0), 1))
xnb tn gn2 vinn 0 sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u
xpb tn gp2 vinn vinn sg13_hv_pmos w=360u l=0.4u ng=36 as=64.6p ad=61.2p ps=392.9u pd=372.2u
bna tn voutn i=(v(tn)-v(voutn))*0.05*kn*min(max((kp*(v(vin)-v(xcell.g_tpp)) + kq*(v(xcell.g_tpn)-v(vin))-0.5)/1.5, 0), 1)
vsa_tpp sa_tpp 0 {s_a_tpp}
vsa_tpn sa_tpn 0 {s_a_tpn}
vsa_bo sa_bo 0 {s_a_bo}
vsa_bg sa_bg 0 {s_a_bg}
vsb_to sb_to 0 {vdd}
vsb_bg sb_bg 0 {s_b_bg}
vsb_bl sb_bl 0 {s_b_bl}

xcell vin vout vdd vdrvc 0 t b bnext pa1 pa2 pa3 pb1 pb2 pb3
+ sa_tpp sa_tpn 0 0 sa_bo sa_bg 0
+ 0 0 sb_to 0 0 sb_bg sb_bl
+ avfi_cell
* replica of TP_P's drive: same enables and selects, own VIN source, a 360 um gate and its wire
vvddr vddr 0 {vdd}
vvdrvr vdrvr 0 {2*vdd-0.1}
xrep pa2 sa_tpp pb2 0 vddr vdrvr 0 vinr trep grep drv_rsbd_p
xrepsw vinr grep vinr vinr sg13_hv_pmos w=360u l=0.4u ng=36 as=64.6p ad=61.2p ps=392.9u pd=372.2u
crepw grep 0 50f

.option rshunt=1e12
.ic v(t)={pos == 0 ? vin : 1.1} v(b)={pos == 0 ? 1.1 : 0} v(vdrv)={2*vdd-0.1} v(tn)=1.1 v(bnext)={bn_a}

.control
set num_threads=1
tran 20p 260n 0 0.1n
write avfi_cell.raw
.endc
.end
