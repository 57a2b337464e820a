* avfi_cell: one AVFI rational cell - 100 pF flying capacitor, seven sg13_hv switches and their
* drivers (each with its own share of the phase/select decode)
*
* Ports (docs/ports.md): VIN VOUT VDD VDRV VSS T B BNEXT PA1 PA2 PA3 PB1 PB2 PB3
*   SELA_TPP SELA_TPN SELA_TO SELA_BI SELA_BO SELA_BG SELA_BL
*   SELB_TPP SELB_TPN SELB_TO SELB_BI SELB_BO SELB_BG SELB_BL
* VIN 1.0..3.3 V, VOUT ~1.1 V, VDD 1.2 V +-10 % (logic), VDRV from vdrv_pump (drivers), T/B the
* plates, BNEXT the next cell's bottom plate (for bl). PAc/PBc: phase enables of class c (clkgen);
* SELA_s/SELB_s: switch s is on in phase A/B (skip_ctrl decode).
* Switch s is driven with in_s = (PAc & SELA_s) | (PBc & SELB_s), c its class, decoded in its
* driver:
*   class 1: bg     class 2: tpp, tpn, to     class 3: bo, bi, bl
* (clkgen raises classes 1 and 3 together and class 2 one step later: bottom plate first; docs/ports.md)
*
* Second cut (lean drive, review RV-2, RV-3): 7 switches and their drivers, 23 (TP_P) + 19 (BG) +
* 5 x 28 driver devices and the 7 switches = 189 devices in all, each driver with its own decode
* (first cut 340).
*   name  terminals     W       rest level / on level (driver)
*   TP_P  T - VIN       360 um  VIN / VSS (drv_rsbd_p): Cg*VIN^2 from VIN; sized for 4:3 at 1.7 V
*   TP_N  T - VIN       140 um  VSS / k(VIN + VDRV) (drv_rsbd_n nu=2.8 kb=2.4)
*   TO    T - VOUT      100 um  VSS / k(VOUT + VDRV) (drv_rsbd_n nu=2.0 kb=2.0): T falls below VOUT
*                               in the discharge (pdown grounds T) and at a ratio change, so the gate
*                               rests at VSS, as every other NMOS switch's (a gate parked at VOUT
*                               drained VOUT into the grounded plates: design notes)
*   BI    B - VIN       140 um  VSS / k(VIN + VDRV) (drv_rsbd_n nu=2.8 kb=2.4)
*   BO    B - VOUT      120 um  VSS / k(VOUT + VDRV) (drv_rsbd_n nu=2.4 kb=2.0): B < VOUT while off
*   BG    B - VSS       140 um  VSS / VDRV (drv_rsbd_ng nu=2.8): its lower terminal is always VSS
*   BL    B - BNEXT     120 um  VSS / k(BNEXT + VDRV) (drv_rsbd_n nu=2.4 kb=2.0)
* tau = R_on*C of a phase's pair at ss_cold: 2:1 phase B (TO + BG) ~3.6 ns, phase A (TP_P + BO)
* at 2.6 V ~3.5 ns; 4:3 phase A at VIN 1.7 V (TP_P + BO) ~5.1 ns.
* DR-5 (B >= -0.3 V entering phase B): as TO pulls T down, B dips by I*R_BG, about
* R_BG/(R_BG + R_TO) of the plate's excess over VOUT (1.1 V at VIN 3.3 V); TO's slew does not help
* (a 3 ns slower edge moved B by 20 mV). With TO 120 and BG 120 um B reached -0.33 V at ff_hot on
* the extracted cell; TO 100 and BG 140 um (about 0.5x TO's R_on) take the ratio from 0.30 to
* about 0.24, at the same drive energy. Checked by the cell bench (vnode_min_v) at VIN 2.6, 3.3 V.
* Any dip below VSS at VIN 3.3 V puts more than 3.3 V across the parked BI (VIN - B): open.
* NMOS bulks at VSS; TP_P's n-well at VIN (in buck T <= VIN; in 3:4 at 1.0 V T rises <= 0.26 V
* above VIN while TP_P is off: Vsg <= 0.26 V, the p+/n-well junction far from conduction).
*
* Figures (bench avfi_cell: the cell through its clkgen, VDRV from vdrv_pump loaded as by six cells
* firing every cycle; 2:1, VIN 2.6 and 3.3 V; post script benches/avfi_cell_post.py). Third cut with
* TO on drv_rsbd_n, on the extracted cell (signoff sim signoff/scsupply.toml avfi_cell --corner C
* --out build/helperA3/leaf_tt2, leaf_ss, leaf_ff, one corner each):
*   corner   VIN  e_toggle (vdd+clk+vdrv+vin) pJ   on level min  dead time  TOG->gate  B min   T max  dev max
*   tt       2.6  9.23 (0.31+0.83+5.38+2.72)      1.87 V (BO)   0.63 ns    4.82 ns    -0.11   2.61   2.79 V
*   ss_cold  2.6  7.82 (0.23+0.63+4.40+2.56)      1.69 V (TO)   0.94 ns    6.80 ns    -0.09   2.62   2.78 V
*   ff_hot   2.6  11.0 (0.41+1.10+6.57+2.89)      2.07 V (BO)   0.39 ns    3.73 ns    -0.12   2.61   2.87 V
*   tt       3.3  11.2                            1.87 V (BO)   0.62 ns    4.79 ns    -0.20   3.32   3.51 V
*   ss_cold  3.3  9.66                            1.69 V (TO)   0.93 ns    6.77 ns    -0.15   3.32   3.48 V
*   ff_hot   3.3  13.0                            2.07 V (BO)   0.41 ns    3.71 ns    -0.26   3.32   3.56 V
*   VDRV at its lowest 2.05 / 1.87 / 2.25 V (tt / ss_cold / ff_hot); cell and clkgen VDD current with
*   TOG idle within +-0.16 uA (leakage; no static draw). 4:3 position 1 at VIN 1.7 V, tt (--at pos=1
*   --at vin=1.7, build/helperA3/leaf_p1): 8.15 pJ, on level 1.87 V (BO), dead time 1.81 ns, plates
*   -0.00..1.98 V, dev max 2.57 V; 3:4 position 1 at VIN 1.0 V, tt (--at pos=2 --at vin=1.0,
*   build/helperA3/leaf_p2): 7.98 pJ, on level 1.85 V (TO), dead time 0.65 ns, plates -0.09..1.33 V,
*   dev max 2.54 V.
*   Against TO's former drv_rsbd_nc (gate parked at VOUT; build/helperA2/final): 0.5 pJ more a
*   toggle at tt (8.76 -> 9.23 at 2.6 V): TO's gate now swings from VSS; TO's on level at ss_cold
*   1.83 -> 1.69 V, and VDRV's low 1.93 -> 1.87 V with a fifth bootstrapped driver on the pump.
* The same bench on the schematic, TO still on drv_rsbd_nc (no wiring at all; --schematic,
* build/helperA2/fs2_C), tt / ss_cold
* / ff_hot: VIN 2.6 V 7.04 (0.21+0.58+3.54+2.71) / 5.96 / 8.69 pJ, dead time 0.52 / 0.92 / 0.34 ns,
* TOG->gate 3.16 / 4.59 / 2.53 ns; VIN 3.3 V: B min -0.27 / -0.32 / -0.26, T max 3.51 / 3.51 / 3.41,
* dev max 3.73 / 3.70 / 3.72 V (without the plates' wiring the pair takes the gates' kicks alone;
* the models configuration simulates the extracted cell).
* Open (third cut): the 7 pJ budget (9.23 pJ at tt, extracted); the on level at ss_cold (1.69 V,
* DR-6 1.8 V: k(VOUT + VDRV) with VDRV at 1.87 V); TOG to gate at ss_cold
* (6.8 ns extracted, target about 4: the drivers' turn-on through the drawn gate lines); at VIN
* 3.3 V more than 3.3 V across the parked BI (VIN - B, B below VSS entering phase B) and across the
* TP_P driver's stage-2 devices (its nodes kicked about 0.2 V below VSS by the NMOS channel charge
* as xb1 falls); design notes.
*
* Flying capacitor: 16 cap_cmim units of 64.5u x 64.5u, 99.8 pF at tt (89.9 pF at cap_bcs, 110 pF
* at cap_wcs). T = PLUS, B = MINUS (the bottom plate, with the substrate parasitic).
* No wire estimates: the cell is drawn (layout/avfi_cell.py) and the models configuration simulates
* it extracted (capacitance), bottom plate to substrate and gate wiring included.

.subckt avfi_cell VIN VOUT VDD VDRV VSS T B BNEXT PA1 PA2 PA3 PB1 PB2 PB3
+ SELA_TPP SELA_TPN SELA_TO SELA_BI SELA_BO SELA_BG SELA_BL
+ SELB_TPP SELB_TPN SELB_TO SELB_BI SELB_BO SELB_BG SELB_BL

* ---- drivers (ports PA SELA PB SELB VDD VDRV VSS SA SB G); each decodes its own enable
xdrv_tpp PA2 SELA_TPP PB2 SELB_TPP VDD VDRV VSS VIN T g_tpp drv_rsbd_p
xdrv_tpn PA2 SELA_TPN PB2 SELB_TPN VDD VDRV VSS T VIN g_tpn drv_rsbd_n nu=2.8 kb=2.4
xdrv_to  PA2 SELA_TO  PB2 SELB_TO  VDD VDRV VSS T VOUT g_to drv_rsbd_n nu=2.0 kb=2.0
xdrv_bi  PA3 SELA_BI  PB3 SELB_BI  VDD VDRV VSS B VIN g_bi drv_rsbd_n nu=2.8 kb=2.4
xdrv_bo  PA3 SELA_BO  PB3 SELB_BO  VDD VDRV VSS B VOUT g_bo drv_rsbd_n nu=2.4 kb=2.0
xdrv_bg  PA1 SELA_BG  PB1 SELB_BG  VDD VDRV VSS B VSS g_bg drv_rsbd_ng nu=2.8
xdrv_bl  PA3 SELA_BL  PB3 SELB_BL  VDD VDRV VSS B BNEXT g_bl drv_rsbd_n nu=2.4 kb=2.0

* ---- switches (fingers of 10 um)
xtp_p T g_tpp VIN VIN sg13_hv_pmos w=360u l=0.4u ng=36 as=64.6p ad=61.2p ps=392.9u pd=372.2u  $ TP_P 360 um: 29 ohm at VIN 1.7 V, ss_cold (tau 5 ns with BO in 4:3); ~13 ohm at 2.6 V
xtp_n T g_tpn VIN VSS sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u  $ TP_N 140 um: ~17 ohm at VIN 1.0..1.8 V (3:4 only), on level >= 1.8 V
xto T g_to VOUT VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=20.4p ad=17.0p ps=124.1u pd=103.4u  $ TO 100 um: 34 ohm at 1.1 V, ss_cold (drv_rsbd bench, 10 mA; gate k(VOUT + VDRV)); narrower than BO so that B's dip entering phase B (-I*R_BG) stays above -0.3 V at VIN 3.3 V
xbi B g_bi VIN VSS sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u  $ BI 140 um: as TP_N (3:4 position 3 only)
xbo B g_bo VOUT VSS sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u  $ BO 120 um: as TO
xbg B g_bg VSS VSS sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u  $ BG 140 um: Vgs = VDRV, no body effect: ~0.5x TO's R_on, so B dips entering phase B by about a quarter of the excess (DR-5)
xbl B g_bl BNEXT VSS sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u  $ BL 120 um: as TO (cascade link, 4:3 and 3:4)

* ---- flying capacitor: 16 units of 64.5u x 64.5u (4 x 4 array, dummy ring in the layout)
xcf1 T B cap_cmim w=64.5u l=64.5u
xcf2 T B cap_cmim w=64.5u l=64.5u
xcf3 T B cap_cmim w=64.5u l=64.5u
xcf4 T B cap_cmim w=64.5u l=64.5u
xcf5 T B cap_cmim w=64.5u l=64.5u
xcf6 T B cap_cmim w=64.5u l=64.5u
xcf7 T B cap_cmim w=64.5u l=64.5u
xcf8 T B cap_cmim w=64.5u l=64.5u
xcf9 T B cap_cmim w=64.5u l=64.5u
xcf10 T B cap_cmim w=64.5u l=64.5u
xcf11 T B cap_cmim w=64.5u l=64.5u
xcf12 T B cap_cmim w=64.5u l=64.5u
xcf13 T B cap_cmim w=64.5u l=64.5u
xcf14 T B cap_cmim w=64.5u l=64.5u
xcf15 T B cap_cmim w=64.5u l=64.5u
xcf16 T B cap_cmim w=64.5u l=64.5u

.ends avfi_cell
