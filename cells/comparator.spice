* comparator: StrongARM latch with a NOR set-reset latch, the regulation comparator of the loop
*
* Compares INP (VOUT, about 1.1 V; may sit at or above VDD = 1.08 V at ss_cold) with INN (VREF,
* 1.09 V). Strobed on the rising edge of CLK (50 MHz, 50 % duty); precharged while CLK is low, when
* it draws no static current (leakage only). FIRE = 1 when INP < INN, held in the NOR latch until
* the next strobe resolves; FIREP is the same decision return-to-zero (rises when a strobe resolves
* "fire", falls when CLK falls) and clocks the toggles, so a decision reaches the cells with no
* clock stage between. Supply VDD 1.08 to 1.32 V; lv devices only (no node exceeds VDD; INP and
* INN meet gates only, at most about 1.2 V across an oxide).
*
* Figures (benches comparator.sp and comp_offset.sp, schematic, 10 fF on FIRE and FIREP):
*   corner   CLK -> FIREP (fire)  CLK -> FIRE fall (no fire)  energy a strobe   at 50 MHz
*   tt          0.96 ns              1.02 ns                   0.61 pJ          31 uW
*   ss_cold     1.43 ns              1.53 ns                   0.43 pJ          22 uW
*   ff_hot      0.78 ns              0.83 ns                   0.86 pJ          43 uW
*   (tail 3u; with 1.5u, before: 1.12 / 1.72 / 0.90 ns to FIREP, 0.57 / 0.41 / 0.79 pJ)
*   offset, 30 mismatch samples at tt (comp_offset, tail 3u): sigma 4.97 mV, mean +- 3 sigma -15.8..14.0 mV
*   (tail 1.5u before: sigma 3.66 mV, -11.5..10.5 mV; the tail's speed bought 0.29 ns of the
*   strobe-to-gate path at ss_cold for a larger offset; row limit +-20 mV)
*   noise (an estimate): the input pair's 4.3 nV/rtHz (.noise at an integration-phase bias) over
*   1/(2 x 0.3 ns) gives 0.18 mV; the latch adds a like amount at most, so well under 1 mV
*
* How it works (the classic StrongARM):
*   CLK low : xrsa/xrsb/xrxa/xrxb hold outa, outb, xa, xb at VDD; the tail is off; no current.
*   CLK high: the tail pulls the pair's sources down; the pair discharges xa, xb, then outa, outb,
*             at rates set by INP and INN; when outa/outb are a PMOS threshold below VDD the
*             cross-coupled pairs regenerate: the side of the larger input goes to 0 V, the other
*             returns to VDD, and no current flows until CLK falls.
*   INP > INN: outa -> 0, nofire = 1 (reset: FIRE = 0).  INP < INN: outb -> 0, firei = 1 (set).
*
*   CLK   ____/~~~~~~~~~~~~~~~~~~\__________/~~~~~~
*   outb  ~~~~~~~\________________/~~~~~~~~~~~~~~~~   (a "fire" strobe)
*   FIREP _________/~~~~~~~~~~~~~~~\________________  return to zero on CLK fall
*   FIRE  _________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~  held until a strobe resolves "no fire"
*
* Offset. The kit's mismatch: sigma(dVth) of a pair = 5.5 mV*um/sqrt(W*L) (lv NMOS), 3.1 (lv PMOS),
* and 2 nm of length mismatch, which matters at short L. With the input common mode at 0.9 VDD
* the input pair is in triode by the time the outputs regenerate, so the NMOS latch pair's
* mismatch reaches the input more than one to one. Sensitivity of the offset to a 5 mV gate shift
* on one device (deterministic runs at tt, 1.5u tail): input pair 1.0, NMOS latch 1.4, PMOS latch 0.36,
* detectors, resets and clock about 0. Hence:
*   input pair  W*L = 7.7 um^2: 1.98 mV     NMOS latch W*L = 10 um^2: 1.4 * 1.74 = 2.44 mV
*   PMOS latch  W*L = 2 um^2  : 0.36 * 2.2 = 0.79 mV; about 3.2 mV in all by Vth alone, and
*   3.66 mV measured with the length and mobility mismatch.
* Stronger tails, shorter or wider latch devices regenerate before the input has acted and raise
* the latch's sensitivity (a 24u/0.25u latch pair: 2.0; an 8u/0.13u PMOS latch: 0.68); a weaker
* tail lowers it but misses 2 ns at ss_cold. Energy grows with the pair areas (their channel and
* junction charge is refilled each strobe), so the areas are the least that met 3 sigma <= 12 mV
* with the 1.5u tail (15 mV with the 3u tail).
* Every device of a matched pair is its own instance (m= copies would share one mismatch draw).
*
* Layout: the input pair as a common-centroid ABBA array (12 fingers each) with dummies at both
* ends; the NMOS latch pair likewise; outa/outb and xa/xb routed as mirror images; each output
* meets the two detectors symmetrically and nothing else.
*
* Ports: INP INN CLK VDD VSS FIRE FIREP
.subckt comparator INP INN CLK VDD VSS FIRE FIREP

* --- clock buffer: the pin sees one small gate; clki drives the tail and the four resets (about 12 fF)
xck1n clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimal input stage
xck1p clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 2x the NMOS for equal edges
xck2n clki clkb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ fan-out 4; edges about 30 ps
xck2p clki clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* --- StrongARM core
xtail tail clki VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ sets the speed: CLK -> FIREP 1.43 ns at ss_cold (1.5u: 1.72 ns, 1u: 2.0 ns); stronger raises the latch's sensitivity (offset below)
xinp xa INP tail VSS sg13_lv_nmos w=24u l=0.32u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u    $ input pair: W*L = 7.7 um^2, 1.98 mV sigma of the pair
xinn xb INN tail VSS sg13_lv_nmos w=24u l=0.32u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u    $ (own instance: own mismatch draw)
xlna outa outb xa VSS sg13_lv_nmos w=20u l=0.5u ng=10 as=3.8p ad=4.4p ps=23.8u pd=28.4u        $ NMOS latch: W*L = 10 um^2 (sensitivity 1.4, see above)
xlnb outb outa xb VSS sg13_lv_nmos w=20u l=0.5u ng=10 as=3.8p ad=4.4p ps=23.8u pd=28.4u
xlpa outa outb VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u     $ PMOS latch: restores the winner fast (the detectors wait for it); L 0.25u: sensitivity 0.36
xlpb outb outa VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrsa outa clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ output precharge: about 100 fF in 1 ns at ss_cold
xrsb outb clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrxa xa clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ precharge of the pair's drains: no memory of the last decision
xrxb xb clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- differential detectors. Before they separate, both StrongARM outputs fall together (the
*     winner dips to about 0.48 VDD at ss_cold), which an inverter's threshold (0.45 VDD there)
*     cannot tell from a decision. Each detector's PMOS takes its source from one output and its
*     gate from the other, so it conducts only when the two differ by a PMOS threshold; its NMOS
*     (gate on the falling side) holds the node low through precharge and the common-mode dip.
*       firei  = 1 when outa - outb > |Vtp| (outb lost: fire)
*       nofire = 1 when outb - outa > |Vtp| (outa lost: no fire)
*     Each output meets one PMOS source, one PMOS gate and one NMOS gate: symmetric loads.
xfdp firei outb outa VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pulls firei to outa (= VDD) once outb has fallen
xfdn firei outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds firei low while outb is high or dipping
xndp nofire outa outb VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndn nofire outa VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- NOR set-reset latch: q = FIRE before its buffer
*   firei nofire | q
*     0     0    | hold (precharge)
*     1     0    | 1  fire
*     0     1    | 0  no fire      (both 1 never happens: each needs its output above the other)
xq1n q nofire VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimal logic
xq2n q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq1p q1 nofire VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series pair, 2x width
xq2p q qb q1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1n qb firei VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2n qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1p qb1 firei VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2p qb q qb1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- FIRE buffer (two inverters: the latch never sees the outside load)
xfb1n fireb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfb1p fireb q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfb2n FIRE fireb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ drives about 20 fF in 30 ps
xfb2p FIRE fireb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- FIREP buffer from firei (return to zero: outb precharges high when CLK falls), and a twin
*     stage on nofire so that both detectors see the same load
xpb1n firepb firei VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb1p firepb firei VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2n FIREP firepb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives about 20 fF in 30 ps
xpb2p FIREP firepb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdmn nofirepb nofire VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ dummy twin of xpb1n/p
xdmp nofirepb nofire VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator
