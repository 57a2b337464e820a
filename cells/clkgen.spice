* clkgen: phase flip-flop and non-overlapping, class-ordered enables for one AVFI cell
*
* Ports: TOG RST_B INIT VDD VSS PA1 PA2 PA3 PB1 PB2 PB3 (docs/ports.md). VDD logic, lv devices.
* TOG rising toggles the flip-flop (q); the cell's phase is ph = q xor INIT (0: A, 1: B), so
* RST_B low (q = 0) puts the cell in phase INIT with every enable low.
* Enables: PX1 (class 1: bg) rises first, PX2 (tpp, tpn, to) after an RC step, PX3 (bo, bi, bl)
* after two; all three fall one gate after the phase's master EB rises. A phase's EB falls (the
* phase starts) only once the other phase's PX3 is low and an RC delay more (the non-overlap).
*
*   ph     ____/~~~~~~~~~~~~~~~~
*   PA1    ~~~~~\_______________     (PA1..PA3 fall together, one gate after EB_A)
*   PB1    ___________/~~~~~~~~~    (not PA3, RC delay, NAND3: the non-overlap)
*   PB2    _____________/~~~~~~~
*   PB3    _______________/~~~~~
* Delays are rppd resistors into cap_cmim (linear: cheap to simulate; they track only R and C, not
* the lv corner). 70 MOS (the second cut's 84: each phase a NAND3 master, an inverter and two NORs
* in place of a request NOR, three AND2s and an idle NOR; two phase muxes in place of mux and
* inverter).
* clkgen bench (10 fF on each enable; signoff sim signoff/scsupply.toml clkgen --corner
* tt,ss_cold,ff_hot --out build/ts/clkgen), tt / ss_cold / ff_hot, with the 20 um gap:
*   non-overlap 1.04 / 1.51 / 0.80 ns (14 um: 0.85 / 1.26 / 0.65), class steps >= 0.36 / 0.46 /
*   0.30 ns, TOG to first edge 0.43 / 0.73 / 0.30 ns, TOG to the new phase's PX1 1.50 / 2.31 /
*   1.12 ns (14 um: 1.31 / 2.07 / 0.97), energy a toggle 0.75 / 0.55 / 1.07 pJ, VDD with TOG idle
*   0.003 / 0.0003 / 0.11 uA. Through the extracted cell (avfi_cell bench, signoff sim ...
*   avfi_cell --corner tt,ss_cold / ff_hot, build/ts/cell_ts and cell_ff): dead time at the gates
*   0.80 / 1.23 / 0.56 ns (14 um: 0.65 / 1.00 / 0.41). The gap tracks R and C and the drivers the
*   MOS corner, so ss_cold keeps about 0.9 ns more dead time than it needs (open).
* Sizes: minimum lv (0.5/0.13 NMOS, 1/0.13 PMOS) where a node drives a few gates; the flip-flop's
* outputs and the muxes 1u/2u (they carry the TOG edge); the enables' drivers 1.5/0.13 and 3/0.13
* (P1) or two 4/0.13 in series (P2, P3) for the seven decode gates and the line across the cell.
.subckt clkgen TOG RST_B INIT VDD VSS PA1 PA2 PA3 PB1 PB2 PB3
* ---- reset and clock inverters
xrstn rst RST_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum: drives the flip-flop NORs' reset inputs (4 gates)
xrstp rst RST_B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xckn ckb TOG VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum: ckb drives the four transmission gates
xckp ckb TOG VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- toggle flip-flop, master-slave with transmission gates; D = qb; reset forces q = 0
* master: m follows qb while TOG is low, held through mb -> mf while TOG is high
xm1n qb ckb m VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum transmission gate: a 2 fF latch node
xm1p qb TOG m VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mb = NOR(m, rst)
xmn1 mb m VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR with reset: minimum NMOS, PMOS 1u for the series pair
xmn2 mb rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 mx m VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.2p ps=2.68u pd=1.4u
xmp2 mb rst mx VDD sg13_lv_pmos w=1u l=0.13u as=0.2p ad=0.34p ps=1.4u pd=2.68u
xmfn mf mb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum: feedback keeper of the master
xmfp mf mb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2n mf TOG m VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2p mf ckb m VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* slave: s takes mb while TOG is high, held from qb while TOG is low; q = NOR(s, rst)
xs1n mb TOG s VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum transmission gate into the slave
xs1p mb ckb s VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqn1 q s VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR with reset: q is 0 while RST_B is low; 1u/2u: q drives both muxes and qb (the TOG path)
xqn2 q rst VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp1 qx s VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.4p ps=4.68u pd=2.4u
xqp2 q rst qx VDD sg13_lv_pmos w=2u l=0.13u as=0.4p ad=0.68p ps=2.4u pd=4.68u
xqbn qb q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ qb drives D (the toggle), the slave keeper and both muxes: 1u/2u
xqbp qb q VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2n qb ckb s VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2p qb TOG s VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- phase: ph = INIT ? qb : q and phb = INIT ? q : qb (two transmission-gate muxes; INIT is
* static), so that neither phase waits for an inverter after the flip-flop
xinn initb INIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ INIT is static: minimum
xinp initb INIT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xx1n q initb ph VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ phase mux, 1u: ph drives one NAND3 input (6 um of gate)
xx1p q INIT ph VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xx2n qb INIT ph VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xx2p qb initb ph VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy1n qb initb phb VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as ph's mux
xy1p qb INIT phb VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy2n q INIT phb VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy2p q initb phb VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- the two phases' enables (one subcircuit a phase). Phase A is asked for while ph = 0 (input
* phb), phase B while ph = 1; RST_B enters each phase's NAND3, so reset holds every enable low.
xpha phb RST_B b_idle_d PA1 PA2 PA3 a_idle VDD VSS clkgen_phase
xphb ph RST_B a_idle_d PB1 PB2 PB3 b_idle VDD VSS clkgen_phase
* non-overlap delay: one phase's idle (not PX3, high once its last enable is down) through 20 um of
* rppd (about 10.4 kohm) into 63 fF before the other phase may start (dead time at the switch gates
* >= 0.3 ns at ff_hot: 8 um gave 0.27 ns in the extracted cell; 14 um gave 0.41 ns in the cell bench
* but 0.244 ns in the converter at 3:4, VIN 1.0 V, ff_hot and 0.300 ns at 2:1, VIN 2.5 V (run E))
xrna a_idle a_idle_d VSS rppd w=0.5u l=20u
xcna a_idle_d VSS cap_cmim w=6.5u l=6.5u
xrnb b_idle b_idle_d VSS rppd w=0.5u l=20u
xcnb b_idle_d VSS cap_cmim w=6.5u l=6.5u
.ends clkgen

* One phase, 18 MOS: EB = NAND3(REQ, RSTB, OK) is the phase's master (low: the phase runs).
* P1 = not EB; P2 = NOR(EB, d2b), P3 = NOR(EB, d3b), d2b and d3b EB delayed by two RC steps: the
* three rise in class order and all fall one gate after EB rises (the fast turn-off).
* IDLE = not P3, taken from the loaded enable itself: in the cell each enable carries 60..80 fF of
* line, so an IDLE taken from EB let the other phase start before this one's enables were down.
* RC steps: 6 um then 9 um of rppd (about 3.1 and 4.7 kohm) each into a 7u x 7u cap_cmim (74 fF):
* about 0.4 ns a step, for the class steps the drivers need (>= 0.3 ns).
.subckt clkgen_phase REQ RSTB OK P1 P2 P3 IDLE VDD VSS
* NAND3: series NMOS 3u (the turn-on edge through three in series), PMOS 3u on REQ (the turn-off edge,
* one device, into about 25 fF of gates and the two RC inputs)
xen1 eb REQ e1 VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=0.6p ps=6.68u pd=3.4u  $ 3u: three in series
xen2 e1 RSTB e2 VSS sg13_lv_nmos w=3u l=0.13u as=0.6p ad=0.6p ps=3.4u pd=3.4u
xen3 e2 OK VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.6p ad=1.02p ps=3.4u pd=6.68u
xep1 eb REQ VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 3u: the turn-off edge (REQ falls), one device
xep2 eb RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1u: RSTB is static
xep3 eb OK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1u: OK is an RC ramp (less crowbar); the turn-off edge comes from REQ
* P1 = not EB: 1.5u/3u for the seven decode gates of the cell and their wire
xo1n P1 eb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as the first cut's output inverters
xo1p P1 eb VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr2 eb d2b VSS rppd w=0.5u l=6u
xc2 d2b VSS cap_cmim w=7u l=7u
xr3 d2b d3b VSS rppd w=0.5u l=9u
xc3 d3b VSS cap_cmim w=7u l=7u
* P2, P3 = NOR(EB, dNb): NMOS 1.5u on EB (pulls the output down: the fast turn-off), 0.5u on dNb,
* series PMOS 4u each (2u in effect)
xo2n1 P2 eb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 1.5u: as P1's
xo2n2 P2 d2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 0.5u: holds P2 low once EB's device has pulled it down; small against the RC ramp's crowbar
xo2p1 o2x eb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.8p ps=8.68u pd=4.4u  $ 4u: two in series (2u in effect)
xo2p2 P2 d2b o2x VDD sg13_lv_pmos w=4u l=0.13u as=0.8p ad=1.36p ps=4.4u pd=8.68u
xo3n1 P3 eb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as P2
xo3n2 P3 d3b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as xo2n2
xo3p1 o3x eb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.8p ps=8.68u pd=4.4u
xo3p2 P3 d3b o3x VDD sg13_lv_pmos w=4u l=0.13u as=0.8p ad=1.36p ps=4.4u pd=8.68u
* IDLE = not P3: high once the last enable (class 3, loaded by its line across the cell) is down;
* P1 and P2 fall with it (same gate from eb, like loads). Minimum: it drives the gap's RC only
xidn IDLE P3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum: drives the gap's rppd and 63 fF
xidp IDLE P3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends clkgen_phase
