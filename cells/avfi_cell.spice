* avfi_cell: one AVFI rational cell - 100 pF flying capacitor, seven sg13_hv switches, their
* drivers and the phase/select decode
*
* Ports (docs/ports.md): VIN VOUT VDD VDRV VSS T B BNEXT PA1 PA2 PA3 PB1 PB2 PB3
*   SELA_TPP SELA_TPN SELA_TO SELA_BI SELA_BO SELA_BG SELA_BL
*   SELB_TPP SELB_TPN SELB_TO SELB_BI SELB_BO SELB_BG SELB_BL
* VIN 1.0..3.3 V, VOUT ~1.1 V, VDD 1.2 V +-10 % (logic), VDRV = 2*VDD (drivers), T/B the plates,
* BNEXT the next cell's bottom plate (for bl). PAc/PBc: phase enables of class c (clkgen);
* SELA_s/SELB_s: switch s is on in phase A/B (skip_ctrl decode).
*
* Switch s is driven with IN_s = (PAc & SELA_s) | (PBc & SELB_s), c its class:
*   class 1: bg     class 2: tpp, tpn, to     class 3: bo, bi, bl
* done in lv logic here (one AOI22 and an inverter a switch: 12 lv devices, ~20 ps).
*
* Key figures (bench avfi_cell: one cell at 25 MHz, every cycle, ideal enables with 0.3 ns class
* steps and a 0.5 ns gap, VOUT ideal 1.1 V; ss_cold / tt / ff_hot):
*   2:1, VIN 2.6 V: iout 1.77 / 1.96 / 2.15 mA, iin 1.00 / 1.10 / 1.20 mA; NMOS on levels >= 1.94 /
*   2.17 / 2.40 V above the conducting node; B >= -0.15 V (DR-5); dead time at the gates >= 0.44 /
*   0.38 / 0.36 ns; gate drive 15.2 / 20.3 / 26.5 pJ a cycle from VDD and VDRV, plus TP_P's
*   6.7 / 7.2 / 7.7 pJ from VIN (drv_rsbd_p).
*   4:3 and 3:4 position-1 terms: on levels >= 1.95 V at ss_cold, plates within -0.14..1.86 V.
*   2:1 at VIN 3.3 V: T overshoots to 3.51..3.54 V in the non-overlap (gate edges kick the floating
*   plate pair), which puts 3.5 V from T to the parked gates of TO and TP_N (open, design notes).
*
* Switches (sg13_hv, L = 0.45u NMOS / 0.4u PMOS), sized at the worst corner from the driver bench
* (10 mA through the switch with its own driver's gate level):
*   name  terminals     W       R_on (tt / ss_cold / ff_hot)          driver
*   TP_P  T - VIN       460 um  21 / 23 / 20 ohm at VIN 1.7 V, 10 mA  drv_rsbd_p (VIN - VSS swing)
*   TP_N  T - VIN       140 um  17 ohm at VIN 1.7 V (all three)       drv_rsbd_n nu=2.8 kb=1.6
*   TO    T - VOUT      120 um  19 / 21 / 19 ohm at 1.1 V, 10 mA      drv_rsbd_n nu=2.4 kb=1.6
*   BI    B - VIN       140 um  as TP_N                               drv_rsbd_n nu=2.8 kb=1.6
*   BO    B - VOUT      120 um  as TO                                 drv_rsbd_n nu=2.4 kb=1.6
*   BG    B - VSS       450 um  4.3 / 4.1 / 4.5 ohm: 4.25 / 4.54 / 4.13 x TO's conductance (DR-5)
*                               at the on levels the cell bench measures     drv_rsbd_n nu=9 kb=1.0
*   BL    B - BNEXT     120 um  as TO                                 drv_rsbd_n nu=2.4 kb=1.6
* tau = 2*R_on*C: phase B of 2:1 (TO + BG) ~2.5 ns, phase A (TP_P + BO) ~4.4 ns at ss_cold.
* Each NMOS driver takes its on level from its SB terminal: the rail for tpn, to, bi, bo, bg, and
* BNEXT for bl (see drv_rsbd_n); every NMOS gate is parked at VSS while off. NMOS bulks at VSS.
* TP_P's n-well at VIN: in buck T <= VIN. In 3:4 (VIN 1.0 V) T rises above VIN while TP_P is off:
* ~0.15 V in steady state, 0.26 V peak in the bench (3:4 position 1, T at VOUT plus the phase-change
* kick); that forward-biases T's p+ to the VIN well by <= 0.26 V (pA..nA), and Vsg <= 0.26 V keeps
* the channel off.
*
* Flying capacitor: 16 cap_cmim units of 64.5u x 64.5u (4 x 4 array in the layout, dummy ring),
* 16 x 4160 um2 x 1.5 fF/um2 = 99.8 pF at tt (89.9 pF at cap_bcs, 110 pF at cap_wcs).
* T = PLUS (top, Metal3/TopMetal side), B = MINUS (bottom plate, the one with substrate parasitic).
*
* Estimated parasitics, to be removed when the cell is drawn (the kit's cap_cmim has no plate
* parasitics): bottom plate to substrate 0.5 % of C on B (500 fF), wire 100 fF on T and B, and
* 20..60 fF of gate wire on each gate (cestw_*).

.subckt avfi_cell VIN VOUT VDD VDRV VSS T B BNEXT PA1 PA2 PA3 PB1 PB2 PB3
+ SELA_TPP SELA_TPN SELA_TO SELA_BI SELA_BO SELA_BG SELA_BL
+ SELB_TPP SELB_TPN SELB_TO SELB_BI SELB_BO SELB_BG SELB_BL

* ---- decode: in_s = (PAc & SELA_s) | (PBc & SELB_s); AOI22 then inverter, all lv at VDD
xdec_tpp PA2 SELA_TPP PB2 SELB_TPP in_tpp VDD VSS avfi_cell_ao22
xdec_tpn PA2 SELA_TPN PB2 SELB_TPN in_tpn VDD VSS avfi_cell_ao22
xdec_to  PA2 SELA_TO  PB2 SELB_TO  in_to  VDD VSS avfi_cell_ao22
xdec_bi  PA3 SELA_BI  PB3 SELB_BI  in_bi  VDD VSS avfi_cell_ao22
xdec_bo  PA3 SELA_BO  PB3 SELB_BO  in_bo  VDD VSS avfi_cell_ao22
xdec_bg  PA1 SELA_BG  PB1 SELB_BG  in_bg  VDD VSS avfi_cell_ao22
xdec_bl  PA3 SELA_BL  PB3 SELB_BL  in_bl  VDD VSS avfi_cell_ao22

* ---- drivers (ports IN VDD VDRV VSS SA SB G; SA = plate side, SB = on-level reference)
xdrv_tpp in_tpp VDD VDRV VSS VIN T   g_tpp drv_rsbd_p
xdrv_tpn in_tpn VDD VDRV VSS T   VIN g_tpn drv_rsbd_n nu=2.8 kb=1.6
xdrv_to  in_to  VDD VDRV VSS T   VOUT g_to drv_rsbd_n nu=2.4 kb=1.6
xdrv_bi  in_bi  VDD VDRV VSS B   VIN g_bi  drv_rsbd_n nu=2.8 kb=1.6
xdrv_bo  in_bo  VDD VDRV VSS B   VOUT g_bo drv_rsbd_n nu=2.4 kb=1.6
xdrv_bg  in_bg  VDD VDRV VSS B   VSS g_bg  drv_rsbd_n nu=9 kb=1.0
xdrv_bl  in_bl  VDD VDRV VSS B   BNEXT g_bl drv_rsbd_n nu=2.4 kb=1.6

* ---- switches. Junction areas for fingers of 10 um (ng = W/10 um), shared inner diffusions:
* as ~ (ng/2+1)*10u*0.38u, ad ~ (ng/2)*10u*0.38u; perimeters to match.
* TP_P: 460 um, 23 ohm at VIN 1.7 V, ss_cold (9.1 kohm*um at |Vgs| 1.7 V)
xtp_p T g_tpp VIN VIN sg13_hv_pmos w=460u l=0.4u ng=46 as=91p ad=87p ps=500u pd=480u
* TP_N: 140 um; conducts at VIN (1.0..1.7 V, 3:4 only) with Vgs ~1.9 V
xtp_n T g_tpn VIN VSS sg13_hv_nmos w=140u l=0.45u ng=14 as=30p ad=27p ps=160u pd=150u
* TO: 120 um, 22 ohm at 1.1 V, ss_cold
xto   T g_to VOUT VSS sg13_hv_nmos w=120u l=0.45u ng=12 as=25p ad=23p ps=140u pd=130u
* BI: 140 um, as TP_N (3:4 cell 3 only)
xbi   B g_bi VIN VSS sg13_hv_nmos w=140u l=0.45u ng=14 as=30p ad=27p ps=160u pd=150u
* BO: 120 um, as TO
xbo   B g_bo VOUT VSS sg13_hv_nmos w=120u l=0.45u ng=12 as=25p ad=23p ps=140u pd=130u
* BG: 450 um at Vsb = 0, >= 4x TO's conductance (DR-5: B stays above -0.3 V entering phase B)
xbg   B g_bg VSS VSS sg13_hv_nmos w=450u l=0.45u ng=46 as=89p ad=87p ps=490u pd=480u
* BL: 120 um, as TO (4:3 and 3:4 cascade link; position 3 never closes it)
xbl   B g_bl BNEXT VSS sg13_hv_nmos w=120u l=0.45u ng=12 as=25p ad=23p ps=140u pd=130u

* ---- flying capacitor: 16 units of 64.5u x 64.5u
xcf1  T B cap_cmim w=64.5u l=64.5u
xcf2  T B cap_cmim w=64.5u l=64.5u
xcf3  T B cap_cmim w=64.5u l=64.5u
xcf4  T B cap_cmim w=64.5u l=64.5u
xcf5  T B cap_cmim w=64.5u l=64.5u
xcf6  T B cap_cmim w=64.5u l=64.5u
xcf7  T B cap_cmim w=64.5u l=64.5u
xcf8  T B cap_cmim w=64.5u l=64.5u
xcf9  T B cap_cmim w=64.5u l=64.5u
xcf10 T B cap_cmim w=64.5u l=64.5u
xcf11 T B cap_cmim w=64.5u l=64.5u
xcf12 T B cap_cmim w=64.5u l=64.5u
xcf13 T B cap_cmim w=64.5u l=64.5u
xcf14 T B cap_cmim w=64.5u l=64.5u
xcf15 T B cap_cmim w=64.5u l=64.5u
xcf16 T B cap_cmim w=64.5u l=64.5u

* ---- estimated parasitics (to be removed when the cell is drawn)
* bottom plate to substrate: 0.5 % of C (Metal5 bottom plate over the substrate)
cestw_bp  B VSS 500f
* plate and strap wiring
cestw_t   T VSS 100f
cestw_b   B VSS 100f
* gate wiring, ~0.13 fF/um of switch width
cestw_gtpp g_tpp VSS 60f
cestw_gtpn g_tpn VSS 20f
cestw_gto  g_to  VSS 20f
cestw_gbi  g_bi  VSS 20f
cestw_gbo  g_bo  VSS 20f
cestw_gbg  g_bg  VSS 60f
cestw_gbl  g_bl  VSS 20f
.ends avfi_cell

* AND-OR for one switch: Y = (A1 & B1) | (A2 & B2), as AOI22 + inverter (lv, VDD)
.subckt avfi_cell_ao22 A1 B1 A2 B2 Y VDD VSS
xn1 yb A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.14p ps=2.16u pd=1.1u
xn2 n1 B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.14p ad=0.25p ps=1.1u pd=2.16u
xn3 yb A2 n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.14p ps=2.16u pd=1.1u
xn4 n2 B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.14p ad=0.25p ps=1.1u pd=2.16u
xp1 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.2p ps=2.92u pd=1.5u
xp2 p1 B1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.2p ps=2.92u pd=1.5u
xp3 yb A2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.2p ad=0.38p ps=1.5u pd=2.92u
xp4 yb B2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.2p ad=0.38p ps=1.5u pd=2.92u
xni Y yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpi Y yb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
.ends avfi_cell_ao22
