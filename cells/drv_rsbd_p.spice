* drv_rsbd_p: gate driver for TP_P, the sg13_hv_pmos top-plate switch (T - VIN) of the rational cell
*
* Ports: IN VDD VDRV VSS SA SB G
*   IN    VDD logic, high = switch on
*   VDD   1.08..1.32 V always-on logic rail;  VDRV = 2*VDD, for the first level-shift stage
*   SA    the switch's VIN side (its higher terminal in buck), and this driver's supply
*   SB    the switch's T side (not used: TP_P's higher terminal is always VIN where it runs)
*   G     the switch gate
*
* Levels: on G = VSS (|Vgs| = VIN, 1.7..3.3 V where TP_P runs, 4:3 and 2:1), off G = VIN.
* Current: none static; energy a cycle (one on-off) ~ (Cg + Cdrv)*VIN^2: 7.2 pJ at VIN 2.6 V for the
* 460 um switch at tt (6.7 ss_cold, 7.7 ff_hot; 11.9 at VIN 3.3 V, tt), from VDD, VDRV and VIN
* (bench drv_rsbd, copy 5). R_on 21 / 23 / 20 ohm at VIN 1.7 V (tt / ss_cold / ff_hot).
* Choice: the simplest sound driver, a level shifter to VIN and inverters between VIN and VSS.
* TP_P runs only in buck, where VIN is its higher terminal and VIN <= 3.3 V, so the gate may
* swing rail to rail: no device sees more than VIN. A bootstrapped driver referenced to VIN would
* give |Vgs| = VDRV (2.16 V at ss_cold) instead of VIN (1.7 V at the bottom of 4:3), but would take
* the gate to VIN - VDRV = -0.46 V at VIN 1.7 V (below the -0.3 V floor of every node), so no.
* In 3:4 (VIN 1.0..1.7 V) TP_P is never selected: IN stays low and G = VIN. The second shifter
* stage then runs from VIN = 1.0 V, below VDD; it only has to hold its state.
* The switch's n-well sits at VIN: in buck T <= VIN. In 3:4 at VIN 1.0 V the top plate can rise
* about 0.15 V above VIN while TP_P is off; that forward-biases T's p+ to the VIN n-well by 0.15 V,
* far below conduction (pA), and Vsg = 0.15 V leaves the channel off.
*
*   IN -> lv buffers -> shifter VDD -> VDRV (x1, xb1) -> inverters (s1, s2) -> shifter VDRV -> VIN
*   (x, xb) -> xb -> inv -> g0 -> inv -> g1 -> inv -> G   (G = not IN)
*
* Estimated wire capacitances (cestw_*) are estimates, to be removed when the cell is drawn.

.subckt drv_rsbd_p IN VDD VDRV VSS SA SB G

* ---- VDD-level input buffers (lv): inb = not IN, inp = IN buffered
xinv1n inb IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xinv1p inb IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xinv2n inp inb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xinv2p inp inb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u

* ---- two-stage level shift. A single VDD -> VIN stage failed at ss_cold, VIN 3.3 V: pull-downs
* with 1.08 V on their gates (Vt 0.82 V) could not overpower loads at Vsg 3.3 V (5 ns delay),
* and the half-released node was kicked 0.5 V below VSS. Stage 1 is the N driver's VDD -> VDRV
* shifter (VDRV <= 2*VDD); stage 2 shifts VDRV -> VIN with 2.2..2.6 V on its pull-down gates.
* stage 1: x1 = not IN, xb1 = IN at VDRV level
xl1n1 x1  inp VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.2p ad=0.8p ps=7u pd=5u
xl1n2 xb1 inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.2p ad=0.8p ps=7u pd=5u
xl1p1 x1  xb1 VDRV VDRV sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xl1p2 xb1 x1  VDRV VDRV sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
* stage 2 pull-down drives: inverters of x1 and xb1, so each rises on stage 1's fast edge and
* falls on its slow edge; the two pull-downs overlap at every transition and neither stage-2
* node floats while the other swings (a floating node was kicked 0.3 V below VSS by the fast
* falling gate edge through the pull-down's overlap capacitance)
xs1n s1 x1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xs1p s1 x1 VDRV VDRV sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xs2n s2 xb1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xs2p s2 xb1 VDRV VDRV sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* stage 2: x = not IN, xb = IN at VIN level; 2 um pull-downs at Vgs >= 2.16 V against 0.5 um
* loads at Vsg <= 3.3 V
xlsn1 x  s1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xlsn2 xb s2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xlsp1 x  xb SA SA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xlsp2 xb x  SA SA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
* park keeper: with VDRV absent (power-down, IN low) stage 2's pull-downs both see 0 V; this
* VDD-gated 0.5 um device holds xb low, so x = VIN through xlsp1 and G = VIN (TP_P off)
xlsk xb inb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* ---- output chain from xb (= IN at VIN level), three inverters: G = not xb. Turn-off takes the
* level shifter's fast edge (xb pulled down), turn-on its slow edge (xb pulled up by the load),
* so TP_P opens faster than it closes (break before make against TO).
xg0n g0 xb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xg0p g0 xb SA SA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xg1n g1 g0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xg1p g1 g0 SA SA sg13_hv_pmos w=5u l=0.4u ng=2 as=1.4p ad=1.0p ps=8u pd=6u
* ---- last stage: the 460 um TP_P gate is ~0.77 pF (1.59..1.79 fF/um, measured) plus wire.
* PMOS 30 um: ~300 ohm at Vsg 1.7 V, turn-off edge ~0.25 ns; NMOS 10 um: ~260 ohm at Vgs 1.7 V.
xg2n G g1 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=4 as=3p ad=2p ps=16u pd=11u
xg2p G g1 SA SA sg13_hv_pmos w=30u l=0.4u ng=8 as=8.5p ad=6.8p ps=40u pd=35u

* ---- estimated wire capacitance (to be removed when the cell is drawn)
cestw_g1 g1 VSS 3f
cestw_x  x VSS 2f
cestw_x1 x1 VSS 2f
cestw_xb1 xb1 VSS 2f
cestw_xb xb VSS 2f
.ends drv_rsbd_p
