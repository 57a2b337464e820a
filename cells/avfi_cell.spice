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
*
* Second cut (lean drive, review RV-2, RV-3): 7 switches and their drivers, 23 (TP_P) + 19 (BG) +
* 23 (TO) + 4 x 28 = 184 devices in all, each driver with its own decode (first cut 340).
*   name  terminals     W       rest level / on level (driver)
*   TP_P  T - VIN       360 um  VIN / VSS (drv_rsbd_p): Cg*VIN^2 from VIN; sized for 4:3 at 1.7 V
*   TP_N  T - VIN       140 um  VSS / k(VIN + VDRV) (drv_rsbd_n nu=2.8 kb=2.4)
*   TO    T - VOUT      120 um  VOUT / VOUT + k*VDRV (drv_rsbd_nc nu=2.4 kb=2.0): T >= VOUT - 0.1 V
*                               in every ratio, so its gate rests at VOUT and swings only k*VDRV
*   BI    B - VIN       140 um  VSS / k(VIN + VDRV) (drv_rsbd_n nu=2.8 kb=2.4)
*   BO    B - VOUT      120 um  VSS / k(VOUT + VDRV) (drv_rsbd_n nu=2.4 kb=2.0): B < VOUT while off
*   BG    B - VSS       120 um  VSS / VDRV (drv_rsbd_ng nu=2.4): its lower terminal is always VSS
*   BL    B - BNEXT     120 um  VSS / k(BNEXT + VDRV) (drv_rsbd_n nu=2.4 kb=2.0)
* tau = R_on*C of a phase's pair at ss_cold: 2:1 phase B (TO + BG) ~3.4 ns, phase A (TP_P + BO)
* at 2.6 V ~3.5 ns; 4:3 phase A at VIN 1.7 V (TP_P + BO) ~5.1 ns.
* DR-5 (B >= -0.3 V entering phase B): BG is sized for conduction (about 0.7x TO's R_on, not 1/4
* of it); the rest is held by TO's turn-on through CB, whose edge is set by the cbot
* inverter of drv_rsbd_nc. Checked by the cell bench (vnode_min_v) at VIN 2.6 and 3.3 V.
* NMOS bulks at VSS; TP_P's n-well at VIN (in buck T <= VIN; in 3:4 at 1.0 V T rises <= 0.26 V
* above VIN while TP_P is off: Vsg <= 0.26 V, the p+/n-well junction far from conduction).
*
* Figures (bench avfi_cell: the cell through its clkgen, VDRV from vdrv_pump loaded as by six cells
* firing every cycle; 2:1; signoff sim signoff/scsupply.toml avfi_cell --corner C, which runs
* VIN 2.6 and 3.3 V; post script benches/avfi_cell_post.py):
*   corner   VIN  e_toggle (vdd+clk+vdrv+vin) pJ   on level min  dead time  TOG->gate  B min   T max  dev max
*   tt       2.6  7.33 (0.21+0.53+3.85+2.74)      1.92 V (BO)   0.57 ns    3.34 ns    -0.14   2.69   2.93 V
*   ss_cold  2.6  6.17 (0.15+0.39+3.07+2.57)      1.80 V (BO)   1.15 ns    5.10 ns    -0.14   2.68   2.89 V
*   ff_hot   2.6  9.08 (0.28+0.75+5.14+2.91)      2.12 V (BO)   0.31 ns    2.61 ns    -0.15   2.66   2.93 V
*   tt       3.3  9.25                            1.92 V        0.63 ns    3.51 ns    -0.29   3.40   3.64 V
*   ss_cold  3.3  8.05                            1.80 V        1.17 ns    5.07 ns    -0.22   3.39   3.60 V
*   ff_hot   3.3  11.1                            2.12 V        0.35 ns    2.76 ns    -0.34   3.36   3.64 V
*   VDRV at its lowest in these runs 2.09 / 1.93 / 2.19 V (tt / ss_cold / ff_hot); cell and clkgen
*   VDD current with TOG idle 0.006 / 0.001 / 0.20 uA. Open: the 7 pJ budget at tt (7.33), TOG to
*   gate at ss_cold (5.1 ns against about 4), and at VIN 3.3 V the plate pair (kicked 0.1 V above
*   VIN when BO opens with TP_P; B -0.34 V at ff_hot) with 3.6 V across TP_N, BI and the TP_P
*   driver's shifter loads (design notes).
*
* Flying capacitor: 16 cap_cmim units of 64.5u x 64.5u, 99.8 pF at tt (89.9 pF at cap_bcs, 110 pF
* at cap_wcs). T = PLUS, B = MINUS (the bottom plate, with the substrate parasitic).
* Estimated parasitics (to be removed when the cell is drawn): bottom plate to substrate 0.5 % of
* C on B (500 fF), wire 100 fF on T and B, 20..50 fF of gate wire on each gate (cestw_*).

.subckt avfi_cell VIN VOUT VDD VDRV VSS T B BNEXT PA1 PA2 PA3 PB1 PB2 PB3
+ SELA_TPP SELA_TPN SELA_TO SELA_BI SELA_BO SELA_BG SELA_BL
+ SELB_TPP SELB_TPN SELB_TO SELB_BI SELB_BO SELB_BG SELB_BL

* ---- drivers (ports PA SELA PB SELB VDD VDRV VSS SA SB G); each decodes its own enable
xdrv_tpp PA2 SELA_TPP PB2 SELB_TPP VDD VDRV VSS VIN T g_tpp drv_rsbd_p
xdrv_tpn PA2 SELA_TPN PB2 SELB_TPN VDD VDRV VSS T VIN g_tpn drv_rsbd_n nu=2.8 kb=2.4
xdrv_to  PA2 SELA_TO  PB2 SELB_TO  VDD VDRV VSS T VOUT g_to drv_rsbd_nc nu=2.4 kb=2.0
xdrv_bi  PA3 SELA_BI  PB3 SELB_BI  VDD VDRV VSS B VIN g_bi drv_rsbd_n nu=2.8 kb=2.4
xdrv_bo  PA3 SELA_BO  PB3 SELB_BO  VDD VDRV VSS B VOUT g_bo drv_rsbd_n nu=2.4 kb=2.0
xdrv_bg  PA1 SELA_BG  PB1 SELB_BG  VDD VDRV VSS B VSS g_bg drv_rsbd_ng nu=2.4
xdrv_bl  PA3 SELA_BL  PB3 SELB_BL  VDD VDRV VSS B BNEXT g_bl drv_rsbd_n nu=2.4 kb=2.0

* ---- switches (fingers of 10 um)
xtp_p T g_tpp VIN VIN sg13_hv_pmos w=360u l=0.4u ng=36 as=64.6p ad=61.2p ps=392.9u pd=372.2u  $ TP_P 360 um: 29 ohm at VIN 1.7 V, ss_cold (tau 5 ns with BO in 4:3); ~13 ohm at 2.6 V
xtp_n T g_tpn VIN VSS sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u  $ TP_N 140 um: ~17 ohm at VIN 1.0..1.8 V (3:4 only), on level >= 1.8 V
xto T g_to VOUT VSS sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u  $ TO 120 um: ~22 ohm at 1.1 V, ss_cold
xbi B g_bi VIN VSS sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u  $ BI 140 um: as TP_N (3:4 position 3 only)
xbo B g_bo VOUT VSS sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u  $ BO 120 um: as TO
xbg B g_bg VSS VSS sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u  $ BG 120 um: Vgs = VDRV, no body effect: ~0.7x TO's R_on (DR-5 held by TO's slew through CB)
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

* ---- estimated parasitics (to be removed when the cell is drawn)
cestw_bp  B VSS 500f   $ estimate: bottom plate to substrate, 0.5 % of C
cestw_t   T VSS 100f   $ estimate: plate and strap wiring
cestw_b   B VSS 100f   $ estimate: plate and strap wiring
cestw_gtpp g_tpp VSS 50f  $ estimate: gate wiring, ~0.13 fF/um of switch width
cestw_gtpn g_tpn VSS 20f  $ estimate
cestw_gto  g_to  VSS 20f  $ estimate
cestw_gbi  g_bi  VSS 20f  $ estimate
cestw_gbo  g_bo  VSS 20f  $ estimate
cestw_gbg  g_bg  VSS 20f  $ estimate
cestw_gbl  g_bl  VSS 20f  $ estimate
.ends avfi_cell
