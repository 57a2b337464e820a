* vdrv_pump: cross-coupled voltage doubler with a VDRV monitor; VDRV = 2*VDD unregulated, no shunt
* clamp (DR-6); the monitor runs the pump only while VDRV is below its level and tells the logic
* (RDY) that VDRV is ready
*
* The refresh source of the drivers' bootstrap capacitors. Supply VDD 1.08 to 1.32 V; VDRV at most
* 2*VDD (2.16 to 2.64 V). lv devices for the clock logic and the bottom-plate drivers (VSS..VDD);
* hv devices for every device that meets n1, n2, a1, a2, VDRV or the monitor's node lvl; nothing
* sees more than 2*VDD = 2.64 V.
*   EN high: the monitor runs (0.3 / 0.7 / 1.1 uA at ss_cold / tt / ff_hot); the pump is clocked
*            by CLK (50 MHz) while lo is high, that is until VDRV rises past the monitor's upper
*            level, and again once it falls below the lower one; RDY rises the first time VDRV
*            reaches the upper level and stays high until EN falls.
*   EN low : parked: no switching, the monitor off, RDY low; VDRV keeps its charge and decays by
*            leakage.
* While stopped the pump rests with phi1 high and phi2 low: n1 at VDRV (through xp1), n2 at VDD
* (through xn2), every switch off. (The first cut rested with both plates low, which turns all
* four switches partly on and bleeds VDRV into VDD: with EN toggled by the firings this was the
* 0.6 mA of VDD that did not follow the load, RV-13; design notes.)
*
* Figures (bench vdrv_pump.sp: start from 0 V, then a six-cell firing of 6 x 1.7 pC in every CLK
* period, then 20 uA, then 9 us idle; signoff sim signoff/scsupply.toml vdrv_pump --corner C):
*   corner   start 0->95%  RDY      band (20 uA)    under bursts min  idle, EN high  EN low
*   tt        0.11 us      0.13 us  2.22..2.28 V    2.07 V            1.4 uW         0.14 uA
*   ss_cold   0.24 us      0.33 us  2.03..2.13 V    1.95 V            0.6 uW         0.11 uA
*   ff_hot    0.08 us      0.08 us  2.44..2.51 V    2.23 V            3.1 uW         0.71 uA
* (signoff sim ... vdrv_pump --corner C --out build/s2/p_C, this cut; idle: mean over 8.4 us with
* the monitor's refills, about 56 pC from VDD each; first cut, clocked: 272 / 196 / 371 uW).
* With the last driver stage 1.5x wider (hand runs and build/helperC/pump): under bursts 1.97 /
* 2.07 / 2.24 V, start 0.20 / 0.09 / 0.07 us, but EN low 0.96 uA at ff_hot and 55 % more peak VDD
* current; not taken. VDD energy a burst period under the six-cell firing (hand runs with the wider
* stage, charge from VDD over 0.8-1.4 us): 29.1 / 28.4 / 30.9 pJ at ss_cold / tt / ff_hot, against
* 2*VDD*10.2 pC = 22.0 / 24.5 / 26.9 pJ.
* Second cut (before the gate boost): start 0.26 / 0.13 / 0.10 us, under bursts min 1.77 / 2.02 /
* 2.15 V, 25.1 / 27.8 / 29.4 pJ a burst period, EN low 0.11 / 0.14 / 0.71 uA (ss_cold / tt /
* ff_hot); its charging switches took their gate from the other flying node, whose high level
* follows VDRV: from 0 V and under bursts they had barely VDD - Vth (design notes).

* How it works:
*   run = EN & lo; phi2 = !CLK & run and phi1 = not phi2 drive the bottom plates of C1 and C2, and
*   of the small boost capacitors Ca1 and Ca2 on the same plates.
*   phi1 low : n1 ~ VDD, charged through xn1 (gate a2 ~ 1.9*VDD); xp1 off (gate n2 above n1).
*   phi1 high: n1 ~ 2*VDD, delivered to VDRV through xp1 (gate n2 = VDD); xn1 off (gate a2 = VDD).
*   C2 does the same in the other half period, so VDRV is fed on both edges.
*   a1, a2: an unloaded copy of the doubler (xa1, xa2, Ca1, Ca2) that only drives xn's gates; it
*   swings VDD..1.9*VDD from the first cycles on, whatever VDRV is.
*
*   CLK   ___/~~~~~~~~~\_________/~~~~~~~~~\____
*   n1    VDD  /~2VDD~~~\  VDD    /~2VDD~~~\  VDD   (C1 delivers while phi1 is high)
*   n2    ~2VDD\  VDD   /~~2VDD~~~\  VDD   /~~~~   (C2 delivers while phi1 is low)
*   lo    ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______   (VDRV past the upper level: pump rests)
*
* Monitor: xms (source VDRV, gate VDD) against xmr (source VDD, gate VSS) into a 1:1 mirror: lvl
* rises once VDRV - VDD exceeds VDD less the offset the widths set (1.4u against 0.6u), i.e. at
* 2*VDD - 30..100 mV; the hysteresis device (a quarter of the mirror) sets the lower level about
* 100 mV below. Both levels track 2*VDD, so the pump stops near its own ceiling at every corner.
*
* Sizing at ss_cold (the weakest: hv devices with |Vgs| = VDD = 1.08 V, the NMOS also with about
* 1 V of body bias): output resistance = SSL 1/(2 f C) ~ 140 ohm (C 0.9 x 79 pF) plus the path
* xn + driver + xp + driver; under the six-cell firing the pump holds a mean of 2.01 V (about
* 290 ohm in all at 0.51 mA). Wider switches gain nothing past 600u / 400u (the SSL term and the
* added gate load), so the rest of the burst minimum comes from the storage capacitor, which
* takes each 10.2 pC burst alone (the burst lasts 1 ns; the flying path needs several ns).
* Storage capacitor: 100 pF as hv NMOS gate (448 units of 10u x 5u, 22,400 um^2 of gate, about
* 0.029 mm^2 with its contacts); it sets the start-up time together with the output resistance.
* Flying capacitors: cap_cmim, 2 x 21 units of 50u x 50u (2 x 78.8 pF, 0.105 mm^2 of MIM); boost
* capacitors 2 x 3 units (2 x 11.3 pF, 0.015 mm^2); MIM rather than MOS, since a flying node rests
* at VDRV (2.6 V across it). The MIM (0.12 mm^2) may sit above the storage capacitor and the
* switches.
*
* Ports: VDD VSS CLK EN VDRV RDY
.subckt vdrv_pump VDD VSS CLK EN VDRV RDY

* --- VDRV monitor: a current comparator with hysteresis, about 0.3 / 0.7 / 1.1 uA from VDD at
*     ss_cold / tt / ff_hot while EN is high (nothing while EN is low: xmr's gate is enb).
*     xms (source VDRV, gate VDD) senses VDRV - VDD; xmr (source VDD, gate VSS) the reference VDD;
*     both hv PMOS at L = 4u, their n-wells on their sources (no body effect). xmr's current is
*     mirrored (xmd, xmm) against xms on node lvl: lvl is high (VDRV) once VDRV - VDD exceeds
*     VDD less the offset the widths set (1.4u against 0.6u into a 1:1 mirror), that is once
*     VDRV > 2*VDD - 40..170 mV (the corner spread of a PMOS threshold difference in weak
*     inversion). While lo is high, xmh/xmhs add a quarter of the mirror current: the rising
*     threshold sits about 110 mV above the falling one (hysteresis, hand runs of the monitor).
*     lo = not lvl at VDD level (hv inverter: its gate meets lvl, up to VDRV).
xenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimal: drives one gate
xenp enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms lvl VDD VDRV VDRV sg13_hv_pmos w=1.4u l=4u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u   $ sense: 1.4u/0.6u sets the trip offset (40..170 mV below 2*VDD)
xmr ref enb VDD VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ reference current, 0.3..1.1 uA (corner), off with EN low
xmd ref ref VSS VSS sg13_hv_nmos w=1.2u l=4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u     $ mirror input; L = 4u for matching and a small current
xmm lvl ref VSS VSS sg13_hv_nmos w=1.2u l=4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u     $ mirror output (1:1), hv: lvl reaches VDRV
xmh hys ref VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ hysteresis: +25 % pull-down while lo is high (about 110 mV)
xmhs lvl lo hys VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ its switch, minimal
xlon lo lvl VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ lo = not lvl, VDD level; hv: gate up to VDRV
xlop lo lvl VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* --- RDY: set once lvl has risen (VDRV ready) while EN is high, held until EN falls:
*     rdyb = not(EN & (lvl | RDY)) (OAI21; the lvl inputs hv, they see VDRV), RDY = not rdyb
xron1 rdyb EN rx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimal logic
xron2 rx lvl VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xron3 rx RDY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrop1 rdyb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrop2 ry lvl VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrop3 rdyb RDY ry VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdn RDY rdyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives the logic's input bridge
xrdp RDY rdyb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- clock gating: run = EN & lo; phi2 = !CLK & run, phi1 = not phi2 (= CLK | !run). While the
*     pump is stopped (VDRV at its level, or EN low) it rests with phi1 high and phi2 low: n1 sits
*     at VDRV through xp1 and n2 at VDD through xn2, and every switch is off. (Resting with both
*     plates low, as the first cut did, turns xp1, xp2, xn1 and xn2 partly on together and
*     bleeds VDRV into VDD: about 180 uA at tt, design notes.)
xckn ckb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimal: CLK pin load about 1 fF
xckp ckb CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg2n1 g2b ckb g2s VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ NAND3: g2b = !(!CLK & EN & lo); series NMOS 1.5x
xg2n2 g2s EN g2t VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xg2n3 g2t lo VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xg2p1 g2b ckb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg2p2 g2b EN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg2p3 g2b lo VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg1n g1b g2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ g1b = not g2b: phi1 = not phi2
xg1p g1b g2b VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* --- bottom-plate drivers: three stages, taper 4; the last one has about 25 ohm (NMOS) and 30 ohm
*     (PMOS) at ss_cold, which the output resistance counts twice; each drives 79 pF of flying
*     capacitor plus 11 pF of gate-boost capacitor. Kept at the second cut's sizes: a last stage
*     1.5x wider gave 17 mV more under bursts at ss_cold but 0.25 uA more leakage with EN low at
*     ff_hot (the power-down row) and 55 % more peak VDD current (hand runs, design notes)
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
cbp1 phi1 VSS 0.45p    $ estimate: bottom plates to substrate, 0.5 % of C (79 + 11 pF; the kit's cap_cmim has none)
cbp2 phi2 VSS 0.45p    $ estimate, as cbp1
cwn1 n1 VSS 20f        $ estimate: wire from the MIM to the four switches
cwn2 n2 VSS 20f        $ estimate, as cwn1

* --- gate boost of the charging switches: a small unloaded doubler (a1, a2) on the same bottom
*     plates. It delivers nothing, so its high level is about 1.9*VDD (the divider of 10 to 12 pF
*     against xn's gate, about 1.6 pF) from the first cycles on, where n2's high level follows
*     VDRV: from 0 V and under load xn had only about VDD of gate drive over its source (the
*     pump's start and burst limit, design notes). a1 and a2 reach at most 2*VDD + 20 mV.
xca1 a1 phi1 cap_cmim w=50u l=50u m=3    $ 11.3 pF: 7x xn's gate, so a2 reaches about 1.9*VDD (6 pF: start 0.27..0.31 us)
xca2 a2 phi2 cap_cmim w=50u l=50u m=3
xa1 a1 a2 VDD VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u   $ recharges a1 to VDD; 60u fills 11 pF from 0 V in a few cycles (30u: start tail 0.27 us)
xa2 a2 a1 VDD VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* --- switches (hv: n1, n2 and VDRV reach 2*VDD); drain on the flying node, the smaller junction
xn1 n1 a2 VDD VSS sg13_hv_nmos w=600u l=0.45u ng=60 as=117p ad=114p ps=643.4u pd=622.8u     $ charges n1 to VDD, gate boosted (a2): 200u left n1 150 mV short under bursts; 800u gains nothing
xn2 n2 a1 VDD VSS sg13_hv_nmos w=600u l=0.45u ng=60 as=117p ad=114p ps=643.4u pd=622.8u
xp1 n1 n2 VDRV VDRV sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=435.8u pd=415.2u      $ delivers n1 to VDRV: about 70 ohm at ss_cold (|Vgs| = VDD); 600u gains nothing; n-well at VDRV
xp2 n2 n1 VDRV VDRV sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* --- storage: hv NMOS gate capacitor, 4.46 fF/um^2 measured at 2.4 V (gate VDRV, 2.64 V at most)
xcs VSS VDRV VSS VSS sg13_hv_nmos w=10u l=5u ng=1 m=448 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 100 pF: a 10.2 pC burst steps VDRV 100 mV (61 pF: 160); units of 10u x 5u, under the MIM
.ends vdrv_pump
