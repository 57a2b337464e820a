* clkgen: phase flip-flop and non-overlapping, class-ordered enables for one AVFI cell
*
* Ports: TOG RST_B INIT VDD VSS PA1 PA2 PA3 PB1 PB2 PB3 (docs/ports.md). VDD logic, lv devices.
* TOG rising toggles the flip-flop (q); the cell's phase is ph = q xor INIT (0: A, 1: B), so
* RST_B low (q = 0) puts the cell in phase INIT with every enable low.
* Enables: the bottom-plate switches first, PX1 (class 1: bg) and PX3 (class 3: bo, bi, bl)
* together, then PX2 (class 2, the top-plate switches tpp, tpn, to) one RC step later; all three
* fall one gate after the phase's master EB rises. A phase's EB falls (the phase starts) only once
* the other phase's PX3 is low and an RC delay more (the non-overlap).
*
*   ph     ____/~~~~~~~~~~~~~~~~
*   PA1    ~~~~~\_______________     (PA1..PA3 fall together, one gate after EB_A)
*   PB1    ___________/~~~~~~~~~    (not PA3, RC delay, NAND3: the non-overlap)
*   PB3    ___________/~~~~~~~~~    (with PB1)
*   PB2    _____________/~~~~~~~    (one RC step later)
* Bottom plate first (DR-5): no phase closes a cell's top switch while its bottom plate floats.
* Class 3 rose last, after the top switches, until the third cut: in 4:3 and 3:4 the cells whose
* B is held only by the link (bl: position 1 in phase B, position 2 in phase A) or by bi (3:4
* position 3, phase B) had B floating as T moved, and B followed T down until bl closed and pulled
* it up again: -0.45 / -0.48 / -0.45 V (tt / ss_cold / ff_hot) at 3:4 position 1, VIN 1.7 V in the
* cell bench (the next cell's plate as a capacitor), -0.32 to -0.43 V in the whole circuit (4:3 at
* 2.5 V, 3:4 at 1.7 V). bg and the class-3 switches never share a phase, so they rise together;
* the top switches follow one RC step later (a step of two gave the same plates in the cell bench
* and 0.6 ns more from TOG to the last gate). Now -0.11 / -0.10 / -0.12 V there: what is left is
* the turn-off kick of tpn's and bg's gates into the floating pair in the dead time. The price is
* on T: with the link closed first, two floating plates ride between two top switches that close
* together, and the faster one moves the pair; T max at 4:3 position 1, VIN 2.5 V 2.72 / 2.86 /
* 2.65 V against 2.51 / 2.63 / 2.51 V (TP_P's drain-to-well junction at up to 0.36 V forward).
* In 2:1 nothing changes: B's dip (-0.21 V at VIN 3.3 V, tt) is TO's charge-sharing current through
* BG (B = -I*R_BG, about 17 mA through 12.6 ohm), which no order moves.
* Delays are rppd resistors into cap_cmim (linear: cheap to simulate; R and C track only their own
* corners, about the same RC at ss_cold and ff_hot). Each is read, falling, by an NMOS strong against
* its PMOS: the threshold sits near the NMOS threshold, a larger part of VDD at ss_cold, so the RC's
* share is shorter there while the MOS stages around it are slower (the gap's note below). 66 MOS
* (the second cut's 84: each phase a NAND3 master, two inverters and a NOR in place of a request
* NOR, three AND2s and an idle NOR; two phase muxes in place of mux and inverter; the idle inverters
* became the gap's two readers).
* clkgen bench (10 fF on each enable; signoff sim signoff/scsupply.toml clkgen --corner C --out
* build/k_C in a copy of this tree), tt / ss_cold / ff_hot: non-overlap 0.82 / 1.07 / 0.77 ns,
* from the later of PX1 and PX3 to PX2 0.33 / 0.39 / 0.30 ns (t_class_step_min_ns), TOG to first
* edge 0.40 / 0.66 / 0.28 ns, TOG to the new phase's PX1 1.26 / 1.80 / 1.08 ns, energy a toggle
* 0.51 / 0.38 / 0.77 pJ. The cut before (the idle inverter into the RC, read rising by the NAND3):
* non-overlap 0.97 / 1.39 / 0.76 ns, class step 0.33 / 0.40 / 0.29 ns, TOG to first edge 0.42 /
* 0.70 / 0.29 ns, TOG to PX1 1.41 / 2.14 / 1.06 ns, 0.57 / 0.42 / 0.81 pJ. Through the extracted
* cell (avfi_cell bench, 2:1, VIN 2.6 V, build/a_C_2.6): dead time at the gates 0.57 / 0.73 / 0.51
* ns (before 0.74 / 1.10 / 0.50), TOG to the last gate 3.85 / 5.42 / 3.17 ns (before 4.14 / 6.00 /
* 3.24 ns), e_toggle at tt 9.14 pJ (before 9.17 pJ; clkgen's share 0.65 against 0.69 pJ).
* Sizes: minimum lv (0.5/0.13 NMOS, 1/0.13 PMOS) where a node drives a few gates; the flip-flop's
* outputs and the muxes 1u/2u (they carry the TOG edge); the enables' drivers 1.5/0.13 and 3/0.13
* (P1, P3; P3's NMOS 3/0.13: its fall starts the gap) or two 4/0.13 in series (P2) for the seven
* decode gates and the line across the cell.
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
xpha phb RST_B a_ok PA1 PA2 PA3 VDD VSS clkgen_phase
xphb ph RST_B b_ok PB1 PB2 PB3 VDD VSS clkgen_phase
* ---- non-overlap: each phase's PX3 itself (its enable as loaded by the line across the cell: that
* line is down once PX3 is) through 20 um of rppd (about 10.4 kohm) into 44 fF; the falling node
* (a3d, b3d) enters a skewed inverter, whose output is the other phase's OK (the NAND3's third
* input). With a 4u NMOS against a 1u PMOS the inverter's output rises only once the node is
* near the NMOS threshold: about half of VDD at ss_cold, a quarter at ff_hot. A falling RC reaches
* half its start in 0.7 tau and a quarter in 1.4 tau, so the RC's share of the gap is about half as
* long at ss_cold as at ff_hot, where the MOS stages around it are three times faster. The old
* gap, an idle inverter (not PX3) rising into the RC and the NAND3's stacked NMOS reading the ramp
* at about 3/4 of VDD at ss_cold and half at ff_hot, grew at ss_cold in the RC as in the MOS: 1.39
* against 0.76 ns (clkgen bench), 1.09 against 0.49 ns of dead time at the switch gates (cell
* bench). A phase that starts blocks the other at once: its PX3 rises, the node passes the NMOS
* threshold after a few tens of ps and OK falls.
* ff_hot sets the gap: the cell bench's dead time there, 0.49 ns before, is kept (the converter's
* least was 0.33 ns at 2:1, VIN 3.3 V, ff_hot, run N); 5.25u x 5.25u gave 0.48 ns.
xrna PA3 a3d VSS rppd w=0.5u l=20u  $ 20 um: 10.4 kohm; the delay mostly in R, for little energy in C
xcna a3d VSS cap_cmim w=5.4u l=5.4u  $ 44 fF (with the inverter's 6 fF of gate): ff_hot dead time at the gates 0.5 ns
xokbn b_ok a3d VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4u against the PMOS's 1u: threshold near the NMOS's own
xokbp b_ok a3d VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1u: lifts OK (4 um of NAND3 gate); at 2u / 0.5u OK rose 0.48 ns after the node's half-way point at ss_cold
xrnb PB3 b3d VSS rppd w=0.5u l=20u  $ as xrna
xcnb b3d VSS cap_cmim w=5.4u l=5.4u  $ as xcna
xokan a_ok b3d VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as xokbn
xokap a_ok b3d VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as xokbp
.ends clkgen

* One phase, 16 MOS: EB = NAND3(REQ, RSTB, OK) is the phase's master (low: the phase runs).
* P1 = P3 = not EB (two inverters: separate lines); P2 = NOR(EB, d2b), d2b EB delayed by an RC
* step: the bottom-plate classes rise first, the top-plate class one step later, and all fall one
* gate after EB rises (the fast turn-off).
* The non-overlap is read from P3 by the parent (P3, not EB: in the cell each enable carries
* 60..80 fF of line, so a gap taken from EB let the other phase start before this one's enables
* were down).
* RC step: 14 um of rppd (about 7.3 kohm) into a 5u x 5u cap_cmim (37.5 fF), read by the NOR's
* d2b input with a 1.5u NMOS: as in the gap, the lower threshold of a stronger NMOS on a falling
* RC shortens the step at ss_cold more than at ff_hot. From the later of PX1 and PX3 to PX2
* (t_class_step_min_ns) 0.33 / 0.39 / 0.30 ns at tt / ss_cold / ff_hot (before: 9 um into 74 fF
* and a 0.5u NMOS, 0.33 / 0.40 / 0.29 ns; >= 0.3 ns at ff_hot is the step the drivers need, about
* 0.29 ns before), with half the capacitor's energy.
.subckt clkgen_phase REQ RSTB OK P1 P2 P3 VDD VSS
* NAND3: series NMOS 3u (the turn-on edge through three in series), PMOS 3u on REQ (the turn-off edge,
* one device, into about 25 fF of gates and the step's RC input)
xen1 eb REQ e1 VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=0.6p ps=6.68u pd=3.4u  $ 3u: three in series
xen2 e1 RSTB e2 VSS sg13_lv_nmos w=3u l=0.13u as=0.6p ad=0.6p ps=3.4u pd=3.4u
xen3 e2 OK VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.6p ad=1.02p ps=3.4u pd=6.68u
xep1 eb REQ VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 3u: the turn-off edge (REQ falls), one device
xep2 eb RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1u: RSTB is static
xep3 eb OK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1u: OK is an RC ramp (less crowbar); the turn-off edge comes from REQ
* P1 = not EB: 1.5u/3u for the seven decode gates of the cell and their wire
xo1n P1 eb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as the first cut's output inverters
xo1p P1 eb VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr2 eb d2b VSS rppd w=0.5u l=14u  $ 14 um into 37.5 fF: the class step >= 0.3 ns at ff_hot
xc2 d2b VSS cap_cmim w=5u l=5u  $ 37.5 fF, linear; half of 7u x 7u, the RC kept in R
* P2 = NOR(EB, d2b): NMOS 1.5u on EB (pulls the output down: the fast turn-off), 1.5u on d2b,
* series PMOS 4u each (2u in effect)
xo2n1 P2 eb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 1.5u: as P1's
xo2n2 P2 d2b VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 1.5u: reads the falling d2b nearer the NMOS threshold (the step's note above)
xo2p1 o2x eb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.8p ps=8.68u pd=4.4u  $ 4u: two in series (2u in effect)
xo2p2 P2 d2b o2x VDD sg13_lv_pmos w=4u l=0.13u as=0.8p ad=1.36p ps=4.4u pd=8.68u
xo3n P3 eb VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 3u: P3's fall turns class 3 off and starts the gap's RC (1.5u: 0.2 ns later at ss_cold, cell bench)
xo3p P3 eb VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ as P1: rises with P1, an RC step before P2 (bottom plate first)
.ends clkgen_phase
