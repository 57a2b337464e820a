* drv_rsbd_nc: coupled gate driver for TO, the sg13_hv_nmos switch T - VOUT of the rational cell
*
* Ports: PA SELA PB SELB VDD VDRV VSS SA SB G (as drv_rsbd_n); SB = VOUT, the rest level; SA = T.
* Parameters: nu = switch width in 50 um units; kb = CB in pF a unit (1.1: k = 0.92).
* TO's lower terminal is VOUT in every ratio (T >= VOUT - 0.1 V: T is VIN, VOUT or a plate above
* it; in 3:4 at VIN 1.0 V T = VIN sits 0.1 V below VOUT, Vgs = 0.1 V), so its gate rests at VOUT
* and needs no reference selection: CB couples k*VDRV onto it. The gate swings k*VDRV, not
* VOUT + k*VDRV, and the driver has 23 devices (10 of them the decode).
*   off: x = VDRV: cbot = 0, G held at SB by the clamp mk1 (gate VDRV), mk2 (gate x), mk3 (gate ncb).
*   on : x falls (the shifter's fast edge): mk2 lets go; xb rises, xo falls, cbot rises to VDRV:
*        G = SB + k*VDRV.
*   off edge: xb falls (fast edge), xo rises, cbot falls: G returns to SB; then ncb rises and
*        the clamp holds it (the clamp never conducts while CB couples G: in the first try it did,
*        took charge from G at each turn-off and left G 0.3 V below SB at ss_cold, design notes).
*   PA   ___/~~~~~~~~~~~~~~~~\______
*   x    ~~~~\________________/~~~~~~   (fast fall, slow rise)
*   cbot _____/~~~~ VDRV ~~~~~\______
*   G    ~SB~~/~ SB + k*VDRV ~~\~SB~~
* G floats while on (leakage pA; the longest phase is a few us at light load: < 1 mV).
* DR-5: cbot's rise (the xxp PMOS) sets how fast TO closes onto a plate pair that BG has just
* pulled down, and so the packet's peak current through BG (cell bench vnode_min_v).
* VDRV absent: nothing holds G (mk1's gate is VDRV, and cbot cannot rise); G rests where it was
* (VOUT) and follows VOUT by leakage. TO lies between T and VOUT: no VIN current in power-down.
* Voltages: G <= VOUT + k*VDRV = 3.4 V at ff_hot; mk1 sees G - VDRV <= 1.0 V, mk2 and mk3 <= VDRV -
* Vt.
* Figures: see drv_rsbd_n (bench drv_rsbd, copy nc).
* No wire estimates: the cell is drawn (layout/avfi_cell.py); the models configuration simulates it extracted.

* ==== drv_rsbd_nc: coupled driver, gate parked at SB (a fixed rail at or below the other terminal)
*      and lifted by k*VDRV through CB (TO: SB = VOUT)
.subckt drv_rsbd_nc PA SELA PB SELB VDD VDRV VSS SA SB G nu=1 kb=1.1
xdec PA SELA PB SELB in inb VDD VSS drv_rsbd_dec
* level shifter VDD -> VDRV: x = not IN, xb = IN at VDRV level. Pull-downs see VDD on their gates
* (1.08 V at ss_cold): 12 um against 2 um cross-coupled loads (Vsg up to VDRV); x falls fast on turn-on,
* xb falls fast on turn-off, each rises on the other's fall (about 0.3 ns later)
xlsn1 x in VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  $ 12u: overpowers the 2u load at ss_cold by about 2:1
xlsn2 xb inb VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
xlsp1 x xb VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2u: the rising edge charges about 25 fF in ~0.2 ns
xlsp2 xb x VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cbot: CB's bottom plate, VSS while off, VDRV while on (cbot = xb through two inverters: turns off on the
* shifter's fast edge). Load: CB in series with the gate, about Cg, plus the 0.5 % bottom plate.
xon xo xb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ xo = not xb: rises on the shifter's fast edge at turn-off
xop xo xb VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxp cbot xo VDRV VDRV sg13_hv_pmos w={3u*nu} l=0.4u ng=2 as={1.02p*nu} ad={0.51p*nu} ps={7.36u*nu} pd={3.68u*nu}  $ 3u a unit: G settles in ~1.5 ns at ss_cold (1.5u: B at VIN 3.3 V only 20 mV higher, G 3 ns slower)
xxn cbot xo VSS VSS sg13_hv_nmos w={2u*nu} l=0.45u ng=1 as={0.68p*nu} ad={0.68p*nu} ps={4.68u*nu} pd={4.68u*nu}  $ 2u a unit: the turn-off edge
* CB: top on G, bottom (MINUS) on cbot. k = CB/(CB + Cg + Cp) = 0.92 with kb = 1.1 pF a unit
xcb G cbot cap_cmim w={sqrt(kb*nu)*25.8u} l={sqrt(kb*nu)*25.8u}
* clamp of G to SB while off: three in series, on only when x is high (off early at turn-on, before
* cbot rises) and ncb = not cbot is high (on late at turn-off, after cbot has fallen), so it never
* takes charge from G while CB couples it; mk1 (gate VDRV) keeps mk2 and mk3 below 2 V while G is at
* SB + k*VDRV (3.4 V at ff_hot). It only holds G at SB between edges: CB makes both edges.
xncn ncb cbot VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ ncb = not cbot, minimal
xncp ncb cbot VDRV VDRV sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk1 G VDRV m1 VSS sg13_hv_nmos w={3u*nu} l=0.45u ng=1 as={1.02p*nu} ad={1.02p*nu} ps={6.68u*nu} pd={6.68u*nu}  $ 3u a unit each: restores G to SB (1.1 V, Vgs ~0.9 V at ss_cold) within the off phase
xmk2 m1 x m2 VSS sg13_hv_nmos w={3u*nu} l=0.45u ng=1 as={1.02p*nu} ad={1.02p*nu} ps={6.68u*nu} pd={6.68u*nu}
xmk3 m2 ncb SB VSS sg13_hv_nmos w={3u*nu} l=0.45u ng=1 as={1.02p*nu} ad={1.02p*nu} ps={6.68u*nu} pd={6.68u*nu}
.ends drv_rsbd_nc
