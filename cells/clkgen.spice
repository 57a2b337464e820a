* clkgen: phase flip-flop and non-overlapping, class-ordered enables for one AVFI cell
*
* Ports: TOG RST_B INIT VDD VSS PA1 PA2 PA3 PB1 PB2 PB3 (docs/ports.md). VDD logic, lv devices.
* TOG rising toggles the flip-flop (q); the cell's phase is ph = q xor INIT (0: A, 1: B), so
* RST_B low (q = 0) puts the cell in phase INIT with every enable low.
* Enables: PX1 (class 1: bg) rises first, PX2 (tpp, tpn, to) after an RC delay, PX3 (bo, bi, bl)
* after a longer one; all three fall with PX1 (each later one is an AND with PX1). A phase's PX1
* rises only after the other phase's PX1 and PX3 are low and an RC delay more (the non-overlap).
*
*   ph     ____/~~~~~~~~~~~~~~~~
*   PA1    ~~~~~\_______________
*   PA3    ~~~~~~\______________     (falls one gate after PA1)
*   PB1    ___________/~~~~~~~~~    (NOR(PA1, PA3), RC delay, AND: the non-overlap)
*   PB2    _____________/~~~~~~~
*   PB3    _______________/~~~~~
* Delays are rppd resistors into cap_cmim (linear: cheap to simulate, and they track only R and C,
* not the lv corner). clkgen bench (signoff sim signoff/scsupply.toml clkgen): non-overlap 0.82,
* 1.32, 0.59 ns and class steps >= 0.40, 0.41, 0.39 ns at tt, ss_cold, ff_hot; TOG to first edge
* 0.41, 0.67, 0.29 ns (rerun in the second cut: 0.82 / 1.32 / 0.59, steps >= 0.40 / 0.41 / 0.39,
* first edge 0.41 / 0.68 / 0.29 ns; energy a toggle 0.68 / 0.51 / 0.95 pJ; VDD with TOG idle
* 0.007 / 0.001 / 0.12 uA: no static draw; signoff sim signoff/scsupply.toml clkgen --corner C).
* Through a cell (avfi_cell bench, 2:1) TOG to the last switch gate on is 3.3 / 5.1 / 2.6 ns, the
* dead time at the gates 0.57 / 1.15 / 0.31 ns: the RC gap tracks R and C, the drivers the MOS
* corner, so ss_cold has 0.85 ns more dead time than it needs (open, second cut).
* Sizes: minimum lv (0.5/0.13 NMOS, 1/0.13 PMOS) except the output ANDs, which drive the seven
* decode gates of the cell (about 20 fF): 1.5/0.13 and 3/0.13.
.subckt clkgen TOG RST_B INIT VDD VSS PA1 PA2 PA3 PB1 PB2 PB3
* ---- reset and clock inverters
xrstn rst RST_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum: drives 4 gates (the NORs' reset inputs)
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
xqn1 q s VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR with reset: q is 0 while RST_B is low
xqn2 q rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqp1 qx s VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.2p ps=2.68u pd=1.4u
xqp2 q rst qx VDD sg13_lv_pmos w=1u l=0.13u as=0.2p ad=0.34p ps=1.4u pd=2.68u
xqbn qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ qb drives D (the toggle) and the slave keeper
xqbp qb q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2n qb ckb s VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2p qb TOG s VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- phase: ph = INIT ? qb : q (transmission-gate mux; INIT is static)
xinn initb INIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ INIT is static: minimum
xinp initb INIT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xx1n q initb ph VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ phase mux, minimum: ph drives three gates
xx1p q INIT ph VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xx2n qb INIT ph VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xx2p qb initb ph VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xphn phb ph VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum
xphp phb ph VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- requests: a_req = NOR(ph, rst), b_req = NOR(phb, rst)
xran1 a_req ph VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ request NOR: minimum, drives one AND input
xran2 a_req rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrap1 rax ph VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.2p ps=2.68u pd=1.4u
xrap2 a_req rst rax VDD sg13_lv_pmos w=1u l=0.13u as=0.2p ad=0.34p ps=1.4u pd=2.68u
xrbn1 b_req phb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ request NOR: minimum
xrbn2 b_req rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrbp1 rbx phb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.2p ps=2.68u pd=1.4u
xrbp2 b_req rst rbx VDD sg13_lv_pmos w=1u l=0.13u as=0.2p ad=0.34p ps=1.4u pd=2.68u
* ---- the two phases' enables (one subcircuit a phase)
xpha a_req b_idle_d PA1 PA2 PA3 a_idle VDD VSS clkgen_phase
xphb b_req a_idle_d PB1 PB2 PB3 b_idle VDD VSS clkgen_phase
* non-overlap delay: idle of one phase through 6 um of rppd (about 3.1 kohm) into 63 fF; with the
* NOR and AND delays the gap is 0.59 to 1.32 ns over the corners (clkgen bench)
xrna a_idle a_idle_d VSS rppd w=0.5u l=6u
xcna a_idle_d VSS cap_cmim w=6.5u l=6.5u
xrnb b_idle b_idle_d VSS rppd w=0.5u l=6u
xcnb b_idle_d VSS cap_cmim w=6.5u l=6.5u
.ends clkgen

* One phase: P1 = REQ & OTHER_IDLE_D; P2, P3 = P1 & P1 delayed (RC); IDLE = NOR(P1, P3).
* RC steps: 5 um then 8 um of rppd (about 2.6 and 4.2 kohm) each into a 7u x 7u cap_cmim (74 fF):
* about 0.4 ns a step, for the class steps the drivers need (>= 0.3 ns). IDLE NOR minimum.
.subckt clkgen_phase REQ OK P1 P2 P3 IDLE VDD VSS
xg1 REQ OK P1 VDD VSS clkgen_and2
xr2 P1 d2 VSS rppd w=0.5u l=5u
xc2 d2 VSS cap_cmim w=7u l=7u
xg2 P1 d2 P2 VDD VSS clkgen_and2
xr3 d2 d3 VSS rppd w=0.5u l=8u
xc3 d3 VSS cap_cmim w=7u l=7u
xg3 P1 d3 P3 VDD VSS clkgen_and2
xin1 IDLE P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin2 IDLE P3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip1 ix P1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.2p ps=2.68u pd=1.4u
xip2 IDLE P3 ix VDD sg13_lv_pmos w=1u l=0.13u as=0.2p ad=0.34p ps=1.4u pd=2.68u
.ends clkgen_phase

* AND2 (NAND and inverter) sized for the cell's decode load
* NAND 1u/1u (two inputs in series), output inverter 1.5u/3u for about 20 fF of decode gates
* at < 100 ps
.subckt clkgen_and2 A B Y VDD VSS
xn1 yb A nx VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.2p ps=2.68u pd=1.4u
xn2 nx B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.2p ad=0.34p ps=1.4u pd=2.68u
xp1 yb A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 yb B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon Y yb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xop Y yb VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends clkgen_and2
