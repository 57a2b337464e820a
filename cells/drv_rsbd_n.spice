* drv_rsbd_n: bootstrapped gate driver for one sg13_hv_nmos power switch of the rational cell
*
* Ports: IN VDD VDRV VSS SA SB G
*   IN    VDD logic, high = switch on
*   VDD   1.08..1.32 V always-on logic rail;  VDRV = 2*VDD (2.16..2.64 V) from vdrv_pump
*   SA    the switch terminal on the flying plate (T, B); not used by this driver
*   SB    the terminal the on level is taken from: the rail (VIN, VOUT, VSS), or BNEXT for bl
*   G     the switch gate
* Parameters: nu = switch width in 50 um units (sizes scale with it); kb = bootstrap capacitor per
* unit in pF (1.0 for a switch whose SB is VSS; 1.6 where SB can be 1.1..1.7 V).
*
* Levels:  on   G = SB + VDRV*k - SB*Cg/(CB+Cg), k = CB/(CB+Cg+Cp), following SB through the on
*               time: SB + 2.00 / 2.23 / 2.46 V at ss_cold / tt / ff_hot (120 um switch, SB 1.1 V)
*          off  G = VSS, through a cascoded pull-down (no device sees SB + VDRV)
* Current: none static; energy from VDD and VDRV a cycle (one on-off) for the 120 um switch:
* 3.1 / 4.1 / 5.2 pJ at ss_cold / tt / ff_hot; in to gate 1.34 / 1.06 / 0.91 ns (bench drv_rsbd).
*
* How it differs from the plan's RSBD (CB on G, refreshed from L = the lower terminal picked by a
* cross-gated pair, G held at L while off), and why (design notes):
* 1. On level from SB, not from L. A cross-gated NMOS pair finds the lower terminal exactly only
*    when the terminals differ by more than a threshold (0.8..1.0 V with body effect). When a
*    class-2/3 switch turns on, its plate has just come to within a few hundred mV above the
*    rail (2:1 at 2.5 V: B - VOUT = 0.3 V). In the first cut's bench L sat 0.5 V below the rail
*    with the plate 0.3 V above it (tt), which leaves an L-referenced on level ~0.5 V short
*    (~1.45 V at ss_cold). By the class order of docs/ports.md the rail is at or below the
*    plate at turn-on (or above it by at most VOUT - VIN = 0.1 V in 3:4 at 1.0 V): the rail is the
*    right reference.
* 2. Off level VSS, not L. With G held at L, turn-off dumped the gate charge into L, which floats
*    when the terminals are equal (right after a switch opens): L and G were left 0.3..0.9 V above
*    the terminals, the switch half on through the non-overlap. VSS is at or below every terminal
*    (the plates stay >= -0.3 V) and is the power-down park level the plan asks for (DR-8). The
*    gate now swings from VSS: Cg*SB more charge a cycle, and a larger CB.
* 3. CB precharged between VSS and VDRV, bottom plate put on SB while on (the Abo-Gray
*    bootstrapped switch). A CB refreshed from SB while off (second cut) could not follow a
*    reference that moves up just before turn-on: bl's BNEXT rises by u at the phase change, and
*    the on level of bl came out 1.72 V at ss_cold (4:3 position 1). Now the precharge is taken
*    from fixed rails, and G follows SB while on (3:4: TO no longer loses VIN/3 when T is pulled
*    up to VOUT). Unused drivers stay off SB entirely while off.
*
*   IN -> lv buffers -> level shifter (VDD->VDRV) -> xb -> 4 inv -> D   (D = IN,     VDRV level)
*                                                 -> x  -> 4 inv -> DN  (DN = not IN)
*   off: tp = VDRV (mpt, gate G), bt = VSS (mpb, gate DN), xg = VDRV (mxh), G = VSS (pull-down)
*   on:  xg -> bt (mxk, gate D; mxl, gate G): mpg opens, tp shares its charge with G, G rises,
*        mgp (gate dnb = not DN) lifts G first; mbs (gate G) puts bt on SB: G = tp = SB + VDRV*k
*   G -> [mcs1 gate VDRV | mcs2 gate VDD] -> m -> [mpd1 gate DN | mpd2 gate inb] -> VSS
*   The cascode node m stays below VDRV - Vt, so G - m <= 2.7 V when G = VIN + VDRV (TP_N at
*   1.7 V); mcs2 and mpd2 are gated from VDD alone and keep G at VSS when VDRV is absent.
*
* Timing (the level shifter's asymmetry orders the edges; no delay cells):
*   IN   ___/~~~~~~~~~~~~~~~\______
*   DN   ~~~~\_______________/~~~~~  DN falls first on turn-on (pull-down and mpb released)
*   D    _____/~~~~~~~~~~~~\_______  D rises after it (G lifted, xg to bt); falls first on
*                                    turn-off (mpg off)
*   G    ______/~~~~~~~~~~~~\______  then DN takes G to VSS and mpt recharges tp
*
* Disable: when VDRV is absent (power-down) IN is low (clkgens park first), inb = VDD, and G is
* held at VSS through mcs2 and mpd2, which need VDD only; mpb2 (also VDD-gated) holds bt at VSS,
* so CB drains into the falling VDRV through mpt and cannot bootstrap G through mbs.
*
* Unit (nu = 1): a 50 um switch, Cg about 90 fF (1.6..1.8 fF/um at L = 0.45u, measured).
* Sizing per switch by nu and not by m= on the instance: ngspice's instance multiplier m= scales
* the kit's MOS subcircuits but not the C inside cap_cmim (measured: 170 fC where 450 fC was due).
*
* Estimated wire capacitances (cestw_*) are estimates, to be removed when the cell is drawn.

.subckt drv_rsbd_n IN VDD VDRV VSS SA SB G nu=1 kb=1.6

* ---- VDD-level input buffers (lv): inb = not IN, inp = IN buffered; each drives one LS gate
xinv1n inb IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xinv1p inb IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xinv2n inp inb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xinv2p inp inb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u

* ---- level shifter VDD -> VDRV (hv). Pull-downs see only VDD on their gates (1.08 V at
* ss_cold, Vt 0.82 V there): 4 um each against 0.5 um cross-coupled PMOS loads
xlsn1 x  inp VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.2p ad=0.8p ps=7u pd=5u
xlsn2 xb inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.2p ad=0.8p ps=7u pd=5u
xlsp1 x  xb VDRV VDRV sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xlsp2 xb x  VDRV VDRV sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* ---- D path: D = xb through four inverters tapered by nu^(1/3), D drives mxh and mxk (2 um a
* unit). (BG's nu = 9 once loaded the shifter's slow edge with 50 fF through a single buffer
* stage and came 1 ns late, after TO: design notes.) D rises late on turn-on and falls early on turn-off.
xdan da xb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xdap da xb VDRV VDRV sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xdbn db da VSS VSS sg13_hv_nmos w={0.5u*pow(nu,0.333)} l=0.45u ng=1 as={0.2p*pow(nu,0.333)} ad={0.2p*pow(nu,0.333)} ps={1.8u*pow(nu,0.333)} pd={1.8u*pow(nu,0.333)}
xdbp db da VDRV VDRV sg13_hv_pmos w={1u*pow(nu,0.333)} l=0.4u ng=1 as={0.4p*pow(nu,0.333)} ad={0.4p*pow(nu,0.333)} ps={2.8u*pow(nu,0.333)} pd={2.8u*pow(nu,0.333)}
xdcn dc db VSS VSS sg13_hv_nmos w={0.6u*pow(nu,0.667)} l=0.45u ng=1 as={0.25p*pow(nu,0.667)} ad={0.25p*pow(nu,0.667)} ps={2u*pow(nu,0.667)} pd={2u*pow(nu,0.667)}
xdcp dc db VDRV VDRV sg13_hv_pmos w={1.5u*pow(nu,0.667)} l=0.4u ng=1 as={0.6p*pow(nu,0.667)} ad={0.6p*pow(nu,0.667)} ps={3.8u*pow(nu,0.667)} pd={3.8u*pow(nu,0.667)}
xddn D dc VSS VSS sg13_hv_nmos w={1u*nu} l=0.45u ng=1 as={0.4p*nu} ad={0.4p*nu} ps={2.8u*nu} pd={2.8u*nu}
xddp D dc VDRV VDRV sg13_hv_pmos w={2.5u*nu} l=0.4u ng=1 as={1p*nu} ad={1p*nu} ps={5.8u*nu} pd={5.8u*nu}

* ---- DN path: DN = x through four inverters (falls early on turn-on, rises late on turn-off);
* drives mpb, the pull-down mpd1 and the dnb inverter (7.5 um of gate a unit)
xnan na x VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xnap na x VDRV VDRV sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xnbn nb na VSS VSS sg13_hv_nmos w={0.7u*pow(nu,0.333)} l=0.45u ng=1 as={0.3p*pow(nu,0.333)} ad={0.3p*pow(nu,0.333)} ps={2.2u*pow(nu,0.333)} pd={2.2u*pow(nu,0.333)}
xnbp nb na VDRV VDRV sg13_hv_pmos w={1.8u*pow(nu,0.333)} l=0.4u ng=1 as={0.7p*pow(nu,0.333)} ad={0.7p*pow(nu,0.333)} ps={4.4u*pow(nu,0.333)} pd={4.4u*pow(nu,0.333)}
xncn nc nb VSS VSS sg13_hv_nmos w={1u*pow(nu,0.667)} l=0.45u ng=1 as={0.4p*pow(nu,0.667)} ad={0.4p*pow(nu,0.667)} ps={2.8u*pow(nu,0.667)} pd={2.8u*pow(nu,0.667)}
xncp nc nb VDRV VDRV sg13_hv_pmos w={2.5u*pow(nu,0.667)} l=0.4u ng=1 as={1p*pow(nu,0.667)} ad={1p*pow(nu,0.667)} ps={5.8u*pow(nu,0.667)} pd={5.8u*pow(nu,0.667)}
xndn DN nc VSS VSS sg13_hv_nmos w={1.2u*nu} l=0.45u ng=1 as={0.5p*nu} ad={0.5p*nu} ps={3.2u*nu} pd={3.2u*nu}
xndp DN nc VDRV VDRV sg13_hv_pmos w={2.5u*nu} l=0.4u ng=1 as={1p*nu} ad={1p*nu} ps={5.8u*nu} pd={5.8u*nu}

* ---- bootstrap (the switched-capacitor "constant Vgs" form): CB is precharged to VDRV between
* VSS and VDRV while off, and while on its bottom plate bt sits on SB and its top plate tp on G,
* so G = SB + VDRV*k follows SB through the whole on time.
* CB: bottom plate (MINUS, the one with substrate parasitic) on bt. kb pF a unit: the gate starts
* from VSS and shares charge with tp, so CB/(Cg+Cp) must be ~13 where SB = 1.7 V, ~8 where SB = 0.
xcb tp bt cap_cmim w={25.8u*nu*kb} l=25.8u
* precharge of the top plate from VDRV while G is low (gate on G: off once G is up, Vsg = 0);
* n-well on tp. 2 um a unit restores the ~0.35 pC a unit lost to the gate in < 2 ns.
xmpt tp G VDRV tp sg13_hv_pmos w={2u*nu} l=0.4u ng=1 as={0.8p*nu} ad={0.8p*nu} ps={4.8u*nu} pd={4.8u*nu}
* precharge of the bottom plate to VSS while off (gate DN); mpb2, gated from VDD alone, keeps bt at
* VSS when VDRV collapses, so that CB empties into the falling VDRV through mpt. Without it bt was
* pushed 0.4 V below VSS, CB kept 1.2 V, mpg opened (xg had followed VDRV down) and the loop
* through mbs bootstrapped G to 2.1 V with IN low (first cut of this form, design notes).
xmpb bt DN VSS VSS sg13_hv_nmos w={2u*nu} l=0.45u ng=1 as={0.8p*nu} ad={0.8p*nu} ps={4.8u*nu} pd={4.8u*nu}
xmpb2 bt inb VSS VSS sg13_hv_nmos w={0.5u*nu} l=0.45u ng=1 as={0.2p*nu} ad={0.2p*nu} ps={1.8u*nu} pd={1.8u*nu}
* bottom plate to SB while on, gated by G itself (self-bootstrapped): carries the gate charge,
* ~1 mA a unit for ~0.3 ns at turn-on
xmbs bt G SB VSS sg13_hv_nmos w={4u*nu} l=0.45u ng=2 as={1.2p*nu} ad={0.8p*nu} ps={7u*nu} pd={5u*nu}
* G pre-lift at turn-on: mgp takes G from VSS towards VDRV - Vt straight from VDRV, so that mbs
* conducts before tp has given the gate its first charge. Without it bt floated while tp fed the
* gate and dipped 0.6 V below VSS at ff_hot (design notes). Its gate dnb = not DN rises as soon
* as the pull-down lets go and falls only after the pull-down has taken G down (gated by D it saw
* G - D = 3.4 V at turn-off). With G above VDRV it is off (Vgs = 0).
xdnbn dnb DN VSS VSS sg13_hv_nmos w={0.5u*nu} l=0.45u ng=1 as={0.2p*nu} ad={0.2p*nu} ps={1.8u*nu} pd={1.8u*nu}
xdnbp dnb DN VDRV VDRV sg13_hv_pmos w={1u*nu} l=0.4u ng=1 as={0.4p*nu} ad={0.4p*nu} ps={2.8u*nu} pd={2.8u*nu}
xmgp VDRV dnb G VSS sg13_hv_nmos w={2u*nu} l=0.45u ng=1 as={0.8p*nu} ad={0.8p*nu} ps={4.8u*nu} pd={4.8u*nu}
* pass device tp -> G, n-well on tp, gate xg: xg = VDRV while off (mpg off, Vsg = 0), xg = bt
* while on (Vsg = VDRV*k ~ 2 V). 6 um a unit charges the 0.11 pF of a unit gate in ~0.2 ns.
xmpg G xg tp tp sg13_hv_pmos w={6u*nu} l=0.4u ng=2 as={1.2p*nu} ad={1.8p*nu} ps={8u*nu} pd={10u*nu}
* xg: pulled to VDRV while off (mxh, gate D low); at turn-on mxk (gate D) takes it to bt, which is
* still at VSS, so mpg opens at once; mxl (gate G) then holds it at bt as bt rises to SB
xmxh xg D VDRV VDRV sg13_hv_pmos w={1u*nu} l=0.4u ng=1 as={0.4p*nu} ad={0.4p*nu} ps={2.8u*nu} pd={2.8u*nu}
xmxk xg D bt VSS sg13_hv_nmos w={1u*nu} l=0.45u ng=1 as={0.4p*nu} ad={0.4p*nu} ps={2.8u*nu} pd={2.8u*nu}
xmxl xg G bt VSS sg13_hv_nmos w={0.5u*nu} l=0.45u ng=1 as={0.2p*nu} ad={0.2p*nu} ps={1.8u*nu} pd={1.8u*nu}
* mxh2 ties xg to tp while G is low, whatever VDRV does: when VDRV collapses xg would follow it
* through mxh, open mpg and let tp bootstrap G through mbs. Weak (1 um, fixed): mxk (1 um a unit,
* NMOS) overrides it at turn-on, and it lets go as G rises.
xmxh2 xg G tp tp sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* ---- cascoded pull-down of G to VSS (off state). 4 um a unit each: two in series at Vgs ~2 V
* take a unit gate from 2 V to 0.2 V in ~0.3 ns.
xmcs1 G VDRV m VSS sg13_hv_nmos w={4u*nu} l=0.45u ng=2 as={1.2p*nu} ad={0.8p*nu} ps={7u*nu} pd={5u*nu}
* mcs2, mpd2: the VDD-only path, 1 um a unit: with VDRV gone it must hold G against what is left
* on tp (~|Vtp|) leaking through mpg, until CB has drained
xmcs2 G VDD m VSS sg13_hv_nmos w={1u*nu} l=0.45u ng=1 as={0.4p*nu} ad={0.4p*nu} ps={2.8u*nu} pd={2.8u*nu}
xmpd1 m DN VSS VSS sg13_hv_nmos w={4u*nu} l=0.45u ng=2 as={1.2p*nu} ad={0.8p*nu} ps={7u*nu} pd={5u*nu}
xmpd2 m inb VSS VSS sg13_hv_nmos w={1u*nu} l=0.45u ng=1 as={0.4p*nu} ad={0.4p*nu} ps={2.8u*nu} pd={2.8u*nu}

* ---- estimated wire capacitance (to be removed when the cell is drawn)
* CB's bottom plate to substrate: 0.5 % of CB (Metal5 over the substrate, as for the flying cap)
cestw_bbp  bt VSS {5f*nu*kb}
cestw_d   D VSS 5f
cestw_dn  DN VSS 5f
* tp: wire plus the n-wells of mpg and mpt to the substrate
cestw_tp  tp VSS {5f*nu}
cestw_xg  xg VSS 2f
cestw_m   m VSS 2f
.ends drv_rsbd_n
