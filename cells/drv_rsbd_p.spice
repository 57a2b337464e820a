* drv_rsbd_p: gate driver for TP_P, the sg13_hv_pmos top-plate switch (T - VIN) of the rational cell
*
* Ports: PA SELA PB SELB VDD VDRV VSS SA SB G
*   PA, PB, SELA, SELB  class-2 enables and the switch's selects; in = (PA & SELA) | (PB & SELB) is
*               decoded by drv_rsbd_dec (cells/drv_rsbd_dec.spice)
*   VDD 1.08..1.32 V; VDRV (first shifter stage only)
*   SA          the switch's VIN side, its higher terminal in buck, and this driver's supply
*   SB          the switch's T side (unused)
*   G           the switch gate
* Levels: on G = VSS (|Vgs| = VIN, 1.7..3.3 V where TP_P runs, 4:3 and 2:1), off G = VIN.
* TP_P runs only in buck, where VIN is its higher terminal and VIN <= 3.3 V, so its gate swings
* rail to rail and no device sees more than VIN. (A gate driven to VIN - VDRV would give more
* |Vgs| at VIN 1.7 V but go below -0.3 V there.) In 3:4 TP_P is never selected: G = VIN.
* The n-well of the switch is at VIN: in buck T <= VIN; in 3:4 at VIN 1.0 V T can rise ~0.15 V
* above VIN while TP_P is off, far below conduction of the p+/n-well diode.
* Energy: the gate charge Cg*VIN from VIN each on-off, Cg*VIN^2 (about 0.62 pF: 4.2 pJ at VIN 2.6
* V), plus the shifters'. Figures (bench drv_rsbd, copies p and p17, no wiring; signoff sim
* signoff/scsupply.toml drv_rsbd --corner C --out build/hA/drv_C, one corner a run, keeper 4u):
*   corner   in->on/off at 2.6 V   at 1.7 V    pJ an on-off (2.6 V)   R_on at 1.7 V, 10 mA
*   ss_cold  1.56/1.43 ns         2.20/1.70   5.65                   27.9 ohm
*   tt       1.31/1.16 ns         1.92/1.41   6.02                   26.2 ohm
*   ff_hot   1.22/1.02 ns         1.80/1.24   6.47                   24.5 ohm
* (with the 0.5u keeper before: on 1.50/1.27/1.18 ns at 2.6 V, 2.12/1.86/1.74 ns at 1.7 V, 5.58/
* 5.95/6.41 pJ; the keeper's drain on xb2 and gate on inb cost the turn-on 41..87 ps)
* Open: at VIN 3.3 V the stage-2 nodes are kicked ~0.2 V below VSS (extracted cell, avfi_cell
* bench): at turn-off x2 by xl2n1's channel charge as xb1 falls, at turn-on xb1 by xl1n2's as inb
* falls; 3.45..3.52 V across xl2n1 and the PMOS loads at tt..ff_hot (design notes).
*
*   in -> shifter VDD -> VDRV (x1, xb1) -> shifter VDRV -> VIN (x2, xb2) -> G (G = not xb2 = not in)
* 23 devices (10 of them the decode). Stage 2 is driven by xb1 and s = not xb1, so the turn-off
* (xb1 falls first) does not wait for stage 1's slow edge: TP_P opens faster than it closes.
*
* No wire estimates: the cell is drawn (layout/avfi_cell.py); the models configuration simulates it extracted.

.subckt drv_rsbd_p PA SELA PB SELB VDD VDRV VSS SA SB G
xdec PA SELA PB SELB in inb VDD VSS drv_rsbd_dec
* stage 1, VDD -> VDRV: x1 = not in, xb1 = in (as in drv_rsbd_n)
xl1n1 x1 in VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  $ 12u against the 2u loads at ss_cold
xl1n2 xb1 inb VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
xl1p1 x1 xb1 VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl1p2 xb1 x1 VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage 2, VDRV -> VIN: x2 = not in, xb2 = in at VIN level; pull-downs at Vgs = VDRV (>= 2.0 V)
* against 1.5u loads at Vsg <= 3.3 V
xl2n1 x2 xb1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2u at Vgs >= 2.0 V: x2 falls at turn-on (not critical); small, so that xb1's falling edge kicks x2 little below VSS
* xb2's pull-down is driven by s = not xb1, which rises on stage 1's fast edge at turn-off (xb1
* falls as soon as inb rises): TP_P opens without waiting for x1's slow rise
xsn s xb1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ s = not xb1
xsp s xb1 VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2n2 xb2 s VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  $ 6u: pulls the output stage's 45 fF down fast (the turn-off edge)
xl2p1 x2 xb2 SA SA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 1.5u: x2 rises in ~0.3 ns at VIN 1.7 V; n-well at VIN
xl2p2 xb2 x2 SA SA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 1.5u: the turn-on edge (~0.6 ns into 45 fF); xl2n2 overpowers it 2:1 at VIN 3.3 V
* park keeper: with VDRV absent both stage-2 pull-downs see 0 V; this VDD-gated device holds xb2
* low, so x2 = VIN and G = VIN (TP_P off). It must win against xl2p2 fully on (x2 = 0, Vsg = VIN):
* otherwise the latch has a second stable state, xb2 = VIN and G = 0, and a start from zero can
* land in it (TP_P on until VDRV comes; design notes, "TP_P on at power-up")
xl2k xb2 inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4u: at Vgs = VDD 1.08 V, -40 C it pulls xb2 down against xl2p2 at Vsg = VIN from 1.6u at 3.3 V, 2.5u at 3.6 V (2.5x, 1.6x); off (inb low) before xb2 rises at turn-on
* output: TP_P's 360 um gate, about 0.62 pF with its wire
* G = not xb2: xb2 falls on the fast path at turn-off (s rises, xl2n2 pulls it down), so TP_P opens
* within ~0.3 ns of stage 2; it closes on xb2's slower rise (break before make against TO)
xgn G xb2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  $ 6u: turn-on edge ~0.5 ns at VIN 1.7 V, ss_cold
xgp G xb2 SA SA sg13_hv_pmos w=20u l=0.4u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u  $ 20u: the turn-off edge, ~0.3 ns (break before make against TO)
.ends drv_rsbd_p
