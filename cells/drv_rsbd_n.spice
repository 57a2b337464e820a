* drv_rsbd_n: bootstrapped gate driver for the sg13_hv_nmos switches TP_N, TO, BI, BO, BL of the
* rational cell
*
* One of two NMOS drivers (second cut, lean), with one decode (drv_rsbd_dec). Each takes its
* switch's phase enable and select pair and decodes
* in = (PA & SELA) | (PB & SELB) itself (AOI22 and an inverter, 10 lv devices), then shifts it to
* VDRV (4 hv devices). What follows depends on where the switch's gate may rest (docs/ports.md):
*   drv_rsbd_n   TP_N, TO, BI, BO, BL: the lower terminal moves between ratios and phases, so the
*                gate rests at VSS; CB (precharged to VDRV while off) is put between SB and G while
*                on: G = k*(SB + VDRV), following SB. 28 devices. TO had a driver of its own
*                (drv_rsbd_nc, gate parked at VOUT) until T below VOUT - Vt (the discharge's
*                grounded plates, a ratio change) turned it on and drained VOUT (design notes).
*   drv_rsbd_ng  BG: its lower terminal is always VSS: a plain VDRV inverter, no bootstrap. 17 devices.
*
* Ports: PA SELA PB SELB VDD VDRV VSS SA SB G
*   PA, PB     the cell's class enables of phase A and B (clkgen), VDD level
*   SELA, SELB the switch's selects (skip_ctrl), static while it runs
*   VDD        1.08..1.32 V;  VDRV from vdrv_pump, held by its monitor 2*VDD - (0.03..0.25) V
*   SA, SB     the switch's terminals: SB is the on-level reference (drv_rsbd_n; VSS for
*              drv_rsbd_ng); SA is the plate side (unused by the circuit, kept for the netlist's
*              reading and for the bench's level checks)
*   G          the switch gate
* Parameters: nu = switch width in 50 um units (the sizes marked "a unit" scale with it);
*             kb = CB in pF a unit.
*
* Figures (bench drv_rsbd: VDRV held at the lowest level the cell bench saw under a six-cell firing
* in every cycle, 1.91 / 2.07 / 2.23 V at ss_cold / tt / ff_hot; n = this driver on BO's 120 um,
* nvin = on TP_N's 140 um with SB = VIN = 1.8 V, lift = BO as B comes down onto VOUT, to = TO's
* (nu 2.0 kb 2.0 on 100 um, SB = VOUT), ng = BG's (drv_rsbd_ng nu 2.8 on 140 um); energy with
* VDRV's charge at 2*VDD; no wiring (the drawn cell's is in the avfi_cell bench); signoff sim
* signoff/scsupply.toml drv_rsbd --corner C --out build/helperA3/drv_tt, drv_ss, drv_ff, one
* corner each; post script benches/drv_rsbd_post.py):
*   corner   on level above the lower terminal (V)   in->on/off (ns)            pJ an on-off
*            n     nvin  lift  to    ng             n         to        ng        n    to   ng
*   ss_cold  1.70  1.67  1.70  1.70  1.91          1.66/1.34 1.65/1.28 1.17/1.23 2.3  2.0  1.6
*   tt       1.86  1.85  1.86  1.86  2.07          1.26/1.07 1.25/1.03 0.89/0.96 3.0  2.6  2.1
*   ff_hot   2.01  2.00  2.01  2.01  2.23          1.04/0.94 1.03/0.91 0.76/0.84 3.8  3.3  2.6
*   TO on this driver against its former drv_rsbd_nc (gate parked at VOUT, build/helperA2/final):
*   on level 1.86 against 1.94 V at tt, turn-on 1.25 against 0.85 ns, 2.6 against 1.6 pJ; R_on
*   29.2 ohm at tt, 33.8 at ss_cold (10 mA, SB 1.1 V).
*   Open: at ss_cold with VDRV at 1.91 V the on level is 1.67..1.70 V (limit 1.8): G = k(SB + VDRV)
*   falls short of SB + 1.8 V by (1-k)*SB with k about 0.93; 1.8 V at SB = 1.8 V needs k = 0.97,
*   CB 2.3 times larger, or VDRV >= 2.07 V from the pump. In the cell (VDRV from the pump) BO
*   reaches 1.80 V at ss_cold.
*   Off levels <= 3 mV; with VDRV gone G stays at VSS (copy dis); no device above 3.07 V; no static
*   current with IN low.
*
* How drv_rsbd_n works (the switched bootstrap capacitor, "constant Vgs" form):
*   off: x = VDRV, xb = 0: tp refreshed to VDRV through mpt (gate G = 0), bt at VSS through mpb,
*        xg = VDRV (mpg off), G at VSS through mcs/mpd and the VDD-only mcs2/mpd2.
*   on : inb falls first (mpd2 lets go), then x falls (mpd, mpb let go), then xb rises: mbs2 takes
*        bt to SB, mxk takes xg to bt, mpg opens: tp shares its charge with G, G rises, mbs (gate G)
*        completes bt = SB, mxl holds xg at bt: G = k*(SB + VDRV), following SB.
*   off edge: inb rises first: mpd2 starts pulling G down; xb falls: mbs2 and mxk let go, mxh takes
*        xg towards VDRV; x rises: mpd (strong) takes G to VSS, mpb takes bt to VSS; mpt refills tp.
*   IN   ___/~~~~~~~~~~~~~~~~~~\_______
*   x    ~~~~\__________________/~~~~~~   (fast fall, slow rise)
*   xb   _____/~~~~~~~~~~~~~~~~\_______   (slow rise, fast fall)
*   bt   _____/~~ SB ~~~~~~~~~~~\______
*   G    ______/~~ k(SB+VDRV) ~~~\_____
* drv_rsbd_ng: G = not x between VSS and VDRV; mok (gate inb, VDD level) leads the turn-off and
*   holds G at VSS when VDRV is absent.
*
* Off state with VDRV absent (power-down with the pump's charge gone): drv_rsbd_n and drv_rsbd_ng
* hold G at VSS from VDD alone (mcs2/mpd2, mok).
*
* Voltages: G reaches k*(SB + VDRV) <= 3.9 V (TP_N at VIN 1.8 V): every device between G and VSS
* is cascoded (mcs/mcs2 gates at VDRV/VDD); mpg sees k*VDRV gate-source; tp <= 3.9 V on an n-well.
*
* Unit (nu = 1): a 50 um switch, Cg about 90 fF (1.6..1.8 fF/um at L = 0.45u, measured in the
* first cut). Sizes scale by nu, not by m= (ngspice's m= does not scale the C inside cap_cmim).
* No wire estimates: the cell is drawn (layout/avfi_cell.py); the models configuration simulates it extracted.

* ==== drv_rsbd_n: bootstrapped driver, gate parked at VSS, on level SB + VDRV*k taken through CB
*      (TP_N, TO, BI, BO, BL: switches whose lower terminal moves between ratios and phases)
.subckt drv_rsbd_n PA SELA PB SELB VDD VDRV VSS SA SB G nu=1 kb=1.5
xdec PA SELA PB SELB in inb VDD VSS drv_rsbd_dec
* level shifter VDD -> VDRV: x = not IN, xb = IN at VDRV level. Pull-downs see VDD on their gates
* (1.08 V at ss_cold): 12 um against 2 um cross-coupled loads (Vsg up to VDRV); x falls fast on turn-on,
* xb falls fast on turn-off, each rises on the other's fall (about 0.3 ns later)
xlsn1 x in VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  $ 12u: overpowers the 2u load at ss_cold by about 2:1
xlsn2 xb inb VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
xlsp1 x xb VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2u: the rising edge charges about 25 fF in ~0.2 ns
xlsp2 xb x VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* CB: top tp, bottom bt (MINUS, the plate with the substrate parasitic). kb pF a unit: G = k*(SB + VDRV),
* k = CB/(CB + Cg + Cp) about 0.93 with a unit gate of 0.09 pF and 0.02 pF of driver junctions and wire
xcb tp bt cap_cmim w={sqrt(kb*nu)*25.8u} l={sqrt(kb*nu)*25.8u}
* refresh of tp from VDRV while G is low (gate G: off once G is up, Vsg = 0); n-well on tp.
xmpt tp G VDRV tp sg13_hv_pmos w={4u*nu} l=0.4u ng=2 as={1.36p*nu} ad={0.68p*nu} ps={9.36u*nu} pd={4.68u*nu}  $ 4u a unit: with mpb refills CB (tau ~1.5 ns) well within the off phase
* pass tp -> G (n-well tp), gate xg: xg = VDRV while off (Vsg = 0), xg = bt while on (Vsg = k*VDRV)
xmpg G xg tp tp sg13_hv_pmos w={6u*nu} l=0.4u ng=2 as={2.04p*nu} ad={1.02p*nu} ps={13.36u*nu} pd={6.68u*nu}  $ 6u a unit: a unit gate in about 0.2 ns
xmxh xg xb VDRV VDRV sg13_hv_pmos w={1u*nu} l=0.4u ng=1 as={0.34p*nu} ad={0.34p*nu} ps={2.68u*nu} pd={2.68u*nu}  $ xg to VDRV while off (gate xb low)
xmxk xg xb bt VSS sg13_hv_nmos w={1u*nu} l=0.45u ng=1 as={0.34p*nu} ad={0.34p*nu} ps={2.68u*nu} pd={2.68u*nu}  $ xg to bt (still at VSS) as xb rises: mpg opens at once
xmxl xg G bt VSS sg13_hv_nmos w={0.5u*nu} l=0.45u ng=1 as={0.17p*nu} ad={0.17p*nu} ps={1.68u*nu} pd={1.68u*nu}  $ holds xg at bt as bt rises to SB (gate G, Vgs = k*VDRV): mpg never sees more than k*VDRV
xmxh2 xg G tp tp sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ ties xg to tp while G is low, whatever VDRV does (mpg stays off); weak, fixed: mxk overrides it at turn-on
* bottom plate: to VSS while off (weak: it has the whole off phase; a weak device also keeps the
* overlap with the SB path short), to SB while on through mbs2 (gate xb, from the start of the
* on edge, so bt never floats while tp feeds the gate) and mbs (gate G, self-bootstrapped: passes
* SB up to VIN = 1.8 V where mbs2, at Vgs = VDRV - SB, cannot)
xmpb bt x VSS VSS sg13_hv_nmos w={2u*nu} l=0.45u ng=1 as={0.68p*nu} ad={0.68p*nu} ps={4.68u*nu} pd={4.68u*nu}  $ 2u a unit: carries the refresh (tau = R*CB ~1.5 ns)
* mpb2 (gate inb, VDD level) holds bt at VSS when VDRV collapses, so that CB empties into the
* falling VDRV through mpt instead of pushing bt below VSS (which, with xg following VDRV down,
* opened mpg and let mbs bootstrap G to 2 V with IN low: a design note of the first cut, met again)
xmpb2 bt inb VSS VSS sg13_hv_nmos w={0.5u*nu} l=0.45u ng=1 as={0.17p*nu} ad={0.17p*nu} ps={1.68u*nu} pd={1.68u*nu}  $ 0.5u a unit: holds, switches nothing
xmbs2 bt xb SB VSS sg13_hv_nmos w={2u*nu} l=0.45u ng=1 as={0.68p*nu} ad={0.68p*nu} ps={4.68u*nu} pd={4.68u*nu}  $ 2u a unit: carries the gate charge at turn-on while G is low
xmbs bt G SB VSS sg13_hv_nmos w={4u*nu} l=0.45u ng=2 as={1.36p*nu} ad={0.68p*nu} ps={9.36u*nu} pd={4.68u*nu}  $ 4u a unit at Vgs = k*VDRV: bt on SB through the on time
* cascoded pull-down of G (G reaches SB + ~2 V, 3.9 V at most): VDRV path for speed (mcs, mpd) and
* a VDD-only path (mcs2, mpd2) that holds G at VSS when VDRV is absent; mpd2 also starts the
* turn-off early (inb rises before x)
xmcs G VDRV m VSS sg13_hv_nmos w={4u*nu} l=0.45u ng=2 as={1.36p*nu} ad={0.68p*nu} ps={9.36u*nu} pd={4.68u*nu}  $ 4u a unit, Vgs ~2 V: a unit gate from 3.5 V to 0.3 V in ~0.3 ns with mpd
xmpd m x VSS VSS sg13_hv_nmos w={2u*nu} l=0.45u ng=1 as={0.68p*nu} ad={0.68p*nu} ps={4.68u*nu} pd={4.68u*nu}  $ 2u a unit (x rises late): G falls in ~0.4 ns; BO still opens with TP_P, not after it (the pair is kicked 0.1 V above VIN at 3.3 V: open, design notes)
xmcs2 G VDD m VSS sg13_hv_nmos w={1u*nu} l=0.45u ng=1 as={0.34p*nu} ad={0.34p*nu} ps={2.68u*nu} pd={2.68u*nu}  $ 1u a unit, VDD-gated: the off state without VDRV
xmpd2 m inb VSS VSS sg13_hv_nmos w={1u*nu} l=0.45u ng=1 as={0.34p*nu} ad={0.34p*nu} ps={2.68u*nu} pd={2.68u*nu}
.ends drv_rsbd_n
