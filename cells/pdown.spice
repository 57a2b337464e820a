* pdown: power-down discharge of the flying plates, and the current-limited precharge path
*
* Ports (docs/ports.md): DIS1 DIS2 R34A R34B PRE FIRE VDD VIN VOUT VSS, then the plates of cells
* 1..3 of copies a and b: T1A B1A T2A B2A T3A B3A T1B B1B T2B B2B T3B B3B. DIS1, DIS2, R34A, R34B,
* PRE, FIRE are VDD logic. Supplies: VDD 1.08-1.32 V, VIN 1.0-3.3 V.
*
* Discharge (hv NMOS pull-downs, gates at VDD level, decoded and buffered in lv logic):
*   DIS1        grounds B1, B2, B3 (a and b); with R34A (R34B) T3 in place of B3 in copy a (b):
*               the logic raises it when the capacitors were charged in 3:4 and that copy's cell 3
*               was left in phase B, where V_C3 = T3 - B3 = VOUT - VIN, down to -0.6 V (design
*               review DR-9, RV-4). Left in phase A, V_C3 = VIN - B2 is positive (+0.7 V at VIN
*               1.7 V), and B3 goes first: one R34 for both copies, which sit in opposite phases,
*               pushed one B3 to -0.58 V (powerdown bench, tt).
*   DIS2        grounds every T and B node. The sequencer runs DIS1 for 5 cycles, then DIS2 for 5
*               with DIS1 low: the plate grounded in step 1 stays grounded through step 2.
*   both low    every pull-down off, the plates float: the VIN-side switches of the stage then sit
*               at negative gate-source voltage and leak little (DR-8).
*   Step 2 empties each flying capacitor through two pull-downs in series: the one grounded first
*   (260 um) and the one closing now (160 um). While the second is saturated it pushes the first
*   plate below VSS by I_sat * R_on(first) = 82 uA/um * 160 um * 3.9 kohm*um / 260 um = 0.2 V at
*   ff_hot (limit -0.3 V). Step 2 time at ss_cold: 100 pF from 2.2 V at 26 uA/um * 160 um =
*   4.1 mA, then tau = 100 pF * 73 ohm: 62 ns measured (88 ns from 3.3 V; limit 100 ns).
*   Cell 3 has both sizes on each plate; R34A, R34B pick the plate that goes first.
*   Gate loads: g_b12 1040 um, g_dis2 1280 um, g_b3sa, g_t3sa, g_b3sb, g_t3sb 260 um of hv gate
*   (about 2 fF/um).
*   Layout: the pull-downs' drains land on the flying plates and add to their parasitics (about
*   0.25 pF on a B plate, 0.15 pF on a T plate, estimates): draw them beside the cell's switches.
*
* Precharge (VIN domain; on while PRE & FIRE; 6.5-7.6 mA measured over VIN 1.7-3.3 V at tt,
* ss_cold and ff_hot, VOUT 1.0 V):
*   Reference I_R = Vgs(m1)/R, about 39 uA: lv NMOS m1 (2 um x 0.5 um) at 20 uA/um, where Vgs(m1)
*   over the rppd resistor moves by under +-5% across the corners (measured here: at that density
*   the fall of Vgs at the fast, hot corner matches the fall of R). The follower m2 holds X at
*   Vgs(m1); the mirror m3/m4 forces I(m1) = I(R). Neither VDD nor VIN sets I_R.
*   m6 = 25 x m1 (cascoded alike by m6c/m1c) draws 1 mA through the diode m5; the output mout is
*   7 x m5 at the same density (10 uA/um, L 0.5 um): I_pre = 175 * I_R. mout's Vsd (VIN - VOUT,
*   0.7 to 2.3 V) moves it by +-3% against m5 (channel-length modulation).
*   FIRE switches mout's gate pg: off, pg is pulled to VIN; on, a transmission gate joins it to the
*   diode node pdg, which m6 (1 mA) slews: FIRE to 5 mA in 4-9 ns. In the macro FIRE is the comparator's
*   latched FIRE while the stage is parked; while it runs, FIREP & below (from the decision to the
*   CLK fall, below the in-band threshold only: the top, rtl/wake_seq.sv's pshort), so that the
*   precharge and the stage's packet together do not lift VOUT far past VREF. The reference and the m5 branch
*   run for the whole of PRE (1.1 mA from VIN), never without it: xren cuts VIN off the reference,
*   pre_c cuts the cascodes, so PRE low leaves no path but leakage.
*   Start-up: while PRE and X is low, su_g is high and xsu sinks from Z until X rises (PRE to
*   5 mA: 22-52 ns). Health check: mout is fired only while m4 delivers at least half of m3's
*   current (det low). Below VIN of about 1.45 V (tt; 1.3 V ff_hot, 1.6 V ss_cold) the reference
*   runs short of headroom and the path stays off, so with VOUT above VIN (3:4 at VIN 1.0 V) mout
*   is never on backwards.
*   Level shifters (hv, cross-coupled, no static current) bring PRE and PRE & FIRE to VIN level.
*   Leakage with PRE, DIS1, DIS2 low (ff_hot): 0.03 uA from VIN, 0.18 uA from VDD.
.subckt pdown DIS1 DIS2 R34A R34B PRE FIRE VDD VIN VOUT VSS T1A B1A T2A B2A T3A B3A T1B B1B T2B B2B T3B B3B

*** Discharge decode (lv, VDD domain)
* dis12_b = NOR(DIS1, DIS2)
xnor_p1 nor_m DIS1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnor_p2 dis12_b DIS2 nor_m VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnor_n1 dis12_b DIS1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xnor_n2 dis12_b DIS2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* g_b12 = DIS1 | DIS2, drives 1040 um of hv gate (about 2 pF): 150 ohm, tau 0.3 ns
xinv_b12_p g_b12 dis12_b VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18e-12 ad=2.28e-12 ps=2.012e-05 pd=1.352e-05
xinv_b12_n g_b12 dis12_b VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06
* copy a: r34a_b = !R34A; g_b3sa = (DIS1 | DIS2) & !R34A (B3 first), g_t3sa = (DIS1 | DIS2) & R34A
xinv_ra_p r34a_b R34A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_ra_n r34a_b R34A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xnd_b3a_p1 b3sa_b g_b12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3a_p2 b3sa_b r34a_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3a_n1 b3sa_b g_b12 nd_b3a_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3a_n2 nd_b3a_m r34a_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_b3a_p g_b3sa b3sa_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 260 um of hv gate (about 0.5 pF)
xinv_b3a_n g_b3sa b3sa_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnd_t3a_p1 t3sa_b g_b12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3a_p2 t3sa_b R34A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3a_n1 t3sa_b g_b12 nd_t3a_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3a_n2 nd_t3a_m R34A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_t3a_p g_t3sa t3sa_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 260 um of hv gate
xinv_t3a_n g_t3sa t3sa_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* copy b: r34b_b = !R34B; g_b3sb = (DIS1 | DIS2) & !R34B (B3 first), g_t3sb = (DIS1 | DIS2) & R34B
xinv_rb_p r34b_b R34B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_rb_n r34b_b R34B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xnd_b3b_p1 b3sb_b g_b12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3b_p2 b3sb_b r34b_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3b_n1 b3sb_b g_b12 nd_b3b_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3b_n2 nd_b3b_m r34b_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_b3b_p g_b3sb b3sb_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 260 um of hv gate (about 0.5 pF)
xinv_b3b_n g_b3sb b3sb_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnd_t3b_p1 t3sb_b g_b12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3b_p2 t3sb_b R34B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3b_n1 t3sb_b g_b12 nd_t3b_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3b_n2 nd_t3b_m R34B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_t3b_p g_t3sb t3sb_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 260 um of hv gate
xinv_t3b_n g_t3sb t3sb_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* g_dis2 = DIS2, drives 1280 um of hv gate (about 2.6 pF)
xinv_d2b_p dis2_b DIS2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xinv_d2b_n dis2_b DIS2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_d2_p g_dis2 dis2_b VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05
xinv_d2_n g_dis2 dis2_b VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06

*** Pull-downs (hv NMOS, L 0.45 um, 10 um fingers; drain on the plate)
* first-grounded plates: 260 um (R_on 28 ohm at ss_cold, 15 ohm at ff_hot)
xdb1a B1A g_b12 VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdb2a B2A g_b12 VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdb1b B1B g_b12 VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdb2b B2B g_b12 VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdb3sa B3A g_b3sa VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdb3sb B3B g_b3sb VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdt3sa T3A g_t3sa VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdt3sb T3B g_t3sb VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
* second-grounded plates: 160 um (I_sat 4.1 mA at ss_cold, 13 mA at ff_hot)
xdt1a T1A g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdt2a T2A g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdt1b T1B g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdt2b T2B g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdt3wa T3A g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdt3wb T3B g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdb3wa B3A g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdb3wb B3B g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661

*** Precharge control (lv, VDD domain)
xinv_pre_p pre_b PRE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xinv_pre_n pre_b PRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* pre_c = PRE at VDD level: gate of the cascodes m1c, m6c, xdnc, which so also cut the lv devices
* (m6: 50 um, 0.5 uA of leakage at ff_hot) off VIN while PRE is low
xinv_prec_p pre_c pre_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xinv_prec_n pre_c pre_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* pf = PRE & FIRE
xnd_pf_p1 pf_b PRE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_pf_p2 pf_b FIRE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_pf_n1 pf_b PRE nd_pf_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_pf_n2 nd_pf_m FIRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_pf_p pf pf_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_pf_n pf pf_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* start-up detector: su_g = PRE & (X below about Vt); ratioed, under 1 uA from VDD while PRE and X up
xsup su_g pre_b VDD VDD sg13_lv_pmos w=0.2u l=2u ng=1 as=6.8e-14 ad=6.8e-14 ps=1.08e-06 pd=1.08e-06
xsud su_g X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xsuo su_g pre_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06

*** Level shifters VDD -> VIN (hv, cross-coupled): pre_h = VIN while PRE; f_h0 = VIN while PRE & FIRE
* NMOS 4 um at Vgs = VDD overpower the 1 um x 1 um PMOS at Vsg = VIN (3.3 V) at every corner
xls1_n1 pre_hb PRE VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xls1_n2 pre_h pre_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xls1_p1 pre_hb pre_h VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xls1_p2 pre_h pre_hb VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xls2_n1 f_hb0 pf VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xls2_n2 f_h0 pf_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xls2_p1 f_hb0 f_h0 VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xls2_p2 f_h0 f_hb0 VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

*** Reference I_R = Vgs(m1)/R (VIN domain, supplied through xren only while PRE)
xren vr pre_hb VIN VIN sg13_hv_pmos w=40u l=0.4u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05
* R: rppd 1 um x 52 um, about 13.7 kohm (I_R 40 uA); xenr (on while PRE) in series adds about 1%
xrref X nr VSS rppd w=1e-6 l=52e-6
xenr nr PRE VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
* m1: 2 um x 0.5 um at 20 uA/um, where Vgs(m1)/R holds within +-5% over the corners; cascoded by m1c
* (16 um: it can sink more than m4 can source, so the loop has no second, high state)
xm1 y1 X VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xm1c Y pre_c y1 VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05
* m2: follower holding X; weak inversion keeps Y = X + Vgs(m2) low, for m4's headroom at VIN 1.7 V
xm2 Z Y X VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
* m3 (diode) and m4: 1:1, L 2 um against their Vsd difference, weak inversion for headroom
xm3 Z Z vr VIN sg13_hv_pmos w=150u l=2u ng=15 as=3e-11 ad=3e-11 ps=0.000166 pd=0.000166
xm4 Y Z vr VIN sg13_hv_pmos w=150u l=2u ng=15 as=3e-11 ad=3e-11 ps=0.000166 pd=0.000166
* loop compensation on Y
xcy VSS Y VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
* start-up sink and the PRE-low parking of the reference
xsu Z su_g VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xxpd X pre_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xypd Y pre_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xzpu Z pre_h VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* health check: det is low (ok_h high) only while m4 delivers at least 53% of m3's current, that is
* while the reference runs with some headroom (xdp = 0.27 x m3 against xdn = 0.5 x m1). Below VIN
* of about 1.45 V (tt), and so whenever VOUT can sit above VIN, it is not, and the output stays off.
xdp det Z vr VIN sg13_hv_pmos w=40u l=2u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05
xdn ydn X VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xdnc det pre_c ydn VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xdetpu det pre_h VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xok_p ok_h det VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xok_n ok_h det VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

*** FIRE in the VIN domain: f_h = f_h0 & ok_h, f_hn its complement
xnd_f_p1 f_hb f_h0 VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnd_f_p2 f_hb ok_h VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnd_f_n1 f_hb f_h0 nd_f_m VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnd_f_n2 nd_f_m ok_h VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xinv_f2_p f_h f_hb VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xinv_f2_n f_h f_hb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xinv_f3_p f_hn f_h VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xinv_f3_n f_hn f_h VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06

*** Output mirror: 25 x I(m1) into the diode m5 (1 mA), 7 x m5 into VOUT
xm6 n6 X VSS VSS sg13_lv_nmos w=50u l=0.5u ng=25 as=9.8e-12 ad=9.8e-12 ps=6.18e-05 pd=6.18e-05
xm6c pdg pre_c n6 VSS sg13_hv_nmos w=400u l=0.45u ng=50 as=7.84e-11 ad=7.6e-11 ps=0.0004356 pd=0.000419
xm5 pdg pdg VIN VIN sg13_hv_pmos w=100u l=0.5u ng=10 as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038
* FIRE: transmission gate pdg - pg while f_h, pg pulled to VIN otherwise
xtg_n pg f_h pdg VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xtg_p pg f_hn pdg VIN sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xpgpu pg f_h VIN VIN sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
* output: 700 um, L 0.5 um, 10 um fingers, 10 uA/um
xmout VOUT pg VIN VIN sg13_hv_pmos w=700u l=0.5u ng=70 as=1.36e-10 ad=1.33e-10 ps=0.0007472 pd=0.0007266
.ends pdown
