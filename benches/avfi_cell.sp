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
*   1  4:3 position 1, VIN = vin (1.7 V): A tpp, bo / B to, bl (BNEXT = B2 ideal: u, 2u)
*   2  3:4 position 1, VIN = vin (1.0 V): A tpn, bg / B to, bl (BNEXT = B2 ideal: 2u, u)
* BNEXT is an ideal source behind 10 ohm standing for the next cell's bottom plate (u = VIN/4 in
* 4:3, VIN/3 in 3:4); in 2:1 it swings 0 / 1.2 V as a neighbour in the other phase. VOUT ideal 1.1 V.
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
* BNEXT: phase A level until 20.25 ns, phase B level until 40.25 ns (mid non-overlap)
vbn bnsrc 0 pulse({bn_a} {bn_b} 20.2n 0.1n 0.1n 19.9n 40n)
rbn bnext bnsrc 10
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
.ic v(t)={pos == 0 ? vin : 1.1} v(b)={pos == 0 ? 1.1 : 0} v(vdrv)={2*vdd-0.1}

.control
set num_threads=1
tran 20p 260n 0 0.1n
write avfi_cell.raw
.endc
.end
