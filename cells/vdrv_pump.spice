* vdrv_pump: cross-coupled voltage doubler, VDRV = 2*VDD unregulated (no shunt clamp, DR-6)
*
* The refresh source of the drivers' bootstrap capacitors. Clocked by CLK (50 MHz) while EN is
* high; with EN low both bottom plates park at VSS, nothing switches, and VDD sees leakage only
* (VDRV keeps its charge and decays by leakage). Supply VDD 1.08 to 1.32 V; VDRV 2.16 to 2.64 V.
* lv devices for the clock logic and the bottom-plate drivers (VSS..VDD); hv devices for every
* device that meets n1, n2 or VDRV (above VDD); nothing sees more than 2*VDD = 2.64 V.
*
* Figures (bench vdrv_pump.sp; load: 2 pC bursts twice a cycle, 0.2 mA mean):
*   corner   VDRV at 0.2 mA   2VDD-VDRV  ripple   start-up 0->95%  no load, EN high   EN low
*   tt        2.345 V          55 mV     30 mV     0.13 us          272 uW            0.17 uA
*   ss_cold   2.080 V          80 mV     32 mV     0.29 us          196 uW            0.14 uA
*   ff_hot    2.589 V          51 mV     28 mV     0.09 us          371 uW            0.90 uA
* The no-load power is far above the 40 uW budget: it is the switching of the n1/n2 parasitics
* (the hv switch gates, about 0.9 pF a node), the MIM bottom plates (0.4 pF a side) and the
* drivers, all at 50 MHz, whatever the load. See the notes at the end.
*
* How it works:
*   phi1 = CLK & EN, phi2 = !CLK & EN drive the bottom plates of C1 and C2 (0 <-> VDD).
*   phi1 low : n1 ~ VDD, charged through xn1 (gate n2 = 2*VDD); xp1 off (gate n2 above n1).
*   phi1 high: n1 ~ 2*VDD, delivered to VDRV through xp1 (gate n2 = VDD); xn1 off (gate VDD).
*   C2 does the same in the other half period, so VDRV is fed on both edges.
*
*   CLK   ___/~~~~~~~~~\_________/~~~~~~~~~\____
*   n1    VDD  /~2VDD~~~\  VDD    /~2VDD~~~\  VDD   (C1 delivers while phi1 is high)
*   n2    ~2VDD\  VDD   /~~2VDD~~~\  VDD   /~~~~   (C2 delivers while phi1 is low)
*
* Sizing at ss_cold (the weakest: hv devices with |Vgs| = VDD = 1.08 V, the NMOS also with 1.08 V
* of body bias, give about 25 kohm*um): output resistance = SSL 1/(2 f C) ~ 140 ohm (C 0.9 x 79 pF)
* plus the path xn + driver + xp + driver ~ 125 + 25 + 125 + 30 ohm; 80 mV at 0.2 mA (limit 100).
* Storage capacitor: 61 pF as hv NMOS gate (273 units of 10u x 5u, 13,650 um^2 of gate, about
* 0.018 mm^2 with its contacts), ripple 30 mV for the 2 pC bursts; it sets the start-up time
* (0.29 us at ss_cold) together with the output resistance.
* Flying capacitors: cap_cmim, 2 x 21 units of 50u x 50u (2 x 78.8 pF, 0.105 mm^2 of MIM); MIM
* rather than MOS, since a flying node parks at VDRV when EN falls (2.6 V across it) and a MOS
* capacitor at VDD across would lose half its value in the off state. The MIM may sit above the
* storage capacitor and the switches.
*
* Notes for the lead (not design choices here):
* - The idle power scales with the clock, not the load. Clocking CLK from the firings (FIREP) in
*   the top would make it scale with the load: the drivers draw a fixed charge a toggle, and the
*   pump delivers a fixed charge an edge, so the droop stays as it is. Start-up still needs CLK.
* - lv switches (an NMOS whose junctions to VSS see 2*VDD, a PMOS in an n-well at VDRV; neither
*   oxide ever sees more than VDD) would need about a tenth of the gate charge; the house rule
*   (hv wherever a node exceeds VDD) rules them out.
*
* Ports: VDD VSS CLK EN VDRV
.subckt vdrv_pump VDD VSS CLK EN VDRV

* --- clock gating: phi1 = CLK & EN, phi2 = !CLK & EN (one extra inverter, about 20 ps of skew)
xckn ckb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimal: CLK pin load about 1 fF
xckp ckb CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg1n1 g1b CLK g1s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ NAND2: g1b = !(CLK & EN)
xg1n2 g1s EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg1p1 g1b CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg1p2 g1b EN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg2n1 g2b ckb g2s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ NAND2: g2b = !(!CLK & EN)
xg2n2 g2s EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg2p1 g2b ckb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg2p2 g2b EN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* --- bottom-plate drivers: three stages, taper 4; the last one has about 25 ohm (NMOS) and 30 ohm
*     (PMOS) at ss_cold, which the output resistance counts twice
xb1an h1a g1b VSS VSS sg13_lv_nmos w=1.875u l=0.13u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
xb1ap h1a g1b VDD VDD sg13_lv_pmos w=5.625u l=0.13u ng=1 as=1.913p ad=1.913p ps=11.93u pd=11.93u
xb1bn h1b h1a VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u
xb1bp h1b h1a VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=4 as=5.963p ad=4.275p ps=35.87u pd=24.02u
xb1cn phi1 h1b VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u    $ 30u: 25 ohm at ss_cold
xb1cp phi1 h1b VDD VDD sg13_lv_pmos w=90u l=0.13u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u $ 3x the NMOS (lv PMOS about 2.7 kohm*um)
xb2an h2a g2b VSS VSS sg13_lv_nmos w=1.875u l=0.13u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
xb2ap h2a g2b VDD VDD sg13_lv_pmos w=5.625u l=0.13u ng=1 as=1.913p ad=1.913p ps=11.93u pd=11.93u
xb2bn h2b h2a VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u
xb2bp h2b h2a VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=4 as=5.963p ad=4.275p ps=35.87u pd=24.02u
xb2cn phi2 h2b VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xb2cp phi2 h2b VDD VDD sg13_lv_pmos w=90u l=0.13u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u

* --- flying capacitors (PLUS = top plate on n1/n2, MINUS = bottom plate, Metal5, on the driver)
xcf1 n1 phi1 cap_cmim w=50u l=50u m=21   $ 78.8 pF: SSL 1/(2 f C) about 140 ohm at cap_bcs
xcf2 n2 phi2 cap_cmim w=50u l=50u m=21
cbp1 phi1 VSS 0.394p   $ estimate: bottom plate to substrate, 0.5 % of C (the kit's cap_cmim has none)
cbp2 phi2 VSS 0.394p   $ estimate, as cbp1
cwn1 n1 VSS 20f        $ estimate: wire from the MIM to the four switches
cwn2 n2 VSS 20f        $ estimate, as cwn1

* --- switches (hv: n1, n2 and VDRV reach 2*VDD); drain on the flying node, the smaller junction
xn1 n1 n2 VDD VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u       $ charges n1 to VDD: 125 ohm at ss_cold (Vgs = VDD, 1.08 V of body bias)
xn2 n2 n1 VDD VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xp1 n1 n2 VDRV VDRV sg13_hv_pmos w=200u l=0.4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u     $ delivers n1 to VDRV: 125 ohm at ss_cold (|Vgs| = VDD); n-well at VDRV
xp2 n2 n1 VDRV VDRV sg13_hv_pmos w=200u l=0.4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* --- storage: hv NMOS gate capacitor, 4.46 fF/um^2 measured at 2.4 V (gate VDRV, 2.64 V at most)
xcs VSS VDRV VSS VSS sg13_hv_nmos w=10u l=5u ng=1 m=273 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 61 pF; units of 10u x 5u (channel RC about 50 ps)
.ends vdrv_pump
