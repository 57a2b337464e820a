* pdown: discharge of the flying plates and current-limited precharge of VOUT
.subckt pdown DIS1 DIS2 R34A R34B PRE FIRE VDD VIN VOUT VSS T1A B1A T2A B2A T3A B3A T1B B1B T2B B2B T3B B3B

* discharge decode
xnor_p1 nor_m DIS1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnor_p2 dis12_b DIS2 nor_m VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnor_n1 dis12_b DIS1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xnor_n2 dis12_b DIS2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xinv_b12_p g_b12 dis12_b VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18e-12 ad=2.28e-12 ps=2.012e-05 pd=1.352e-05  $ 1040 um of hv gate, tau 0.3 ns
xinv_b12_n g_b12 dis12_b VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06

* copy a, B3 or T3 first
xinv_ra_p r34a_b R34A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_ra_n r34a_b R34A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xnd_b3a_p1 b3sa_b g_b12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3a_p2 b3sa_b r34a_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3a_n1 b3sa_b g_b12 nd_b3a_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3a_n2 nd_b3a_m r34a_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_b3a_p g_b3sa b3sa_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 260 um of hv gate
xinv_b3a_n g_b3sa b3sa_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnd_t3a_p1 t3sa_b g_b12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3a_p2 t3sa_b R34A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3a_n1 t3sa_b g_b12 nd_t3a_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3a_n2 nd_t3a_m R34A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_t3a_p g_t3sa t3sa_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 260 um of hv gate
xinv_t3a_n g_t3sa t3sa_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* copy b, B3 or T3 first
xinv_rb_p r34b_b R34B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_rb_n r34b_b R34B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xnd_b3b_p1 b3sb_b g_b12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3b_p2 b3sb_b r34b_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3b_n1 b3sb_b g_b12 nd_b3b_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_b3b_n2 nd_b3b_m r34b_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_b3b_p g_b3sb b3sb_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 260 um of hv gate
xinv_b3b_n g_b3sb b3sb_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnd_t3b_p1 t3sb_b g_b12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3b_p2 t3sb_b R34B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3b_n1 t3sb_b g_b12 nd_t3b_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_t3b_n2 nd_t3b_m R34B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_t3b_p g_t3sb t3sb_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 260 um of hv gate
xinv_t3b_n g_t3sb t3sb_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* dis2 buffer
xinv_d2b_p dis2_b DIS2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xinv_d2b_n dis2_b DIS2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_d2_p g_dis2 dis2_b VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05  $ 1280 um of hv gate
xinv_d2_n g_dis2 dis2_b VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06

* first-grounded plates, 260 um
xdb1a B1A g_b12 VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699  $ 28 ohm at ss_cold
xdb2a B2A g_b12 VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdb1b B1B g_b12 VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdb2b B2B g_b12 VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdb3sa B3A g_b3sa VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdb3sb B3B g_b3sb VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdt3sa T3A g_t3sa VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699
xdt3sb T3B g_t3sb VSS VSS sg13_hv_nmos w=260u l=0.45u ng=26 as=5.24e-11 ad=4.94e-11 ps=0.0002905 pd=0.0002699

* second-grounded plates, 160 um
xdt1a T1A g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661  $ 13 mA at ff_hot pushes the first plate 0.2 V below VSS
xdt2a T2A g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdt1b T1B g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdt2b T2B g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdt3wa T3A g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdt3wb T3B g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdb3wa B3A g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661
xdb3wb B3B g_dis2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661

* precharge control
xinv_pre_p pre_b PRE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xinv_pre_n pre_b PRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* pre_c also cuts m6's leakage off VIN while PRE is low
xinv_prec_p pre_c pre_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xinv_prec_n pre_c pre_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* pf = pre & fire
xnd_pf_p1 pf_b PRE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_pf_p2 pf_b FIRE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_pf_n1 pf_b PRE nd_pf_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_pf_n2 nd_pf_m FIRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_pf_p pf pf_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xinv_pf_n pf pf_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06

* start-up detector
xsup su_g pre_b VDD VDD sg13_lv_pmos w=0.2u l=2u ng=1 as=6.8e-14 ad=6.8e-14 ps=1.08e-06 pd=1.08e-06  $ ratioed: under 1 uA while PRE
xsud su_g X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xsuo su_g pre_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06

* level shifters to VIN
xls1_n1 pre_hb PRE VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 4u at VDD beats the 1u/1u load at VIN 3.3 V
xls1_n2 pre_h pre_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xls1_p1 pre_hb pre_h VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xls1_p2 pre_h pre_hb VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xls2_n1 f_hb0 pf VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xls2_n2 f_h0 pf_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xls2_p1 f_hb0 f_h0 VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xls2_p2 f_h0 f_hb0 VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* reference, i = vgs(m1)/r
xren vr pre_hb VIN VIN sg13_hv_pmos w=40u l=0.4u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05
xrref X nr VSS rppd w=1e-6 l=52e-6  $ 13.7 kohm: 40 uA
xenr nr PRE VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xm1 y1 X VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 20 uA/um: vgs/r within 5 % over corners
xm1c Y pre_c y1 VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05  $ 16u: sinks more than m4 sources, no second state
xm2 Z Y X VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661  $ weak inversion: headroom for m4 at VIN 1.7 V
xm3 Z Z vr VIN sg13_hv_pmos w=150u l=2u ng=15 as=3e-11 ad=3e-11 ps=0.000166 pd=0.000166  $ L 2u against the vsd difference
xm4 Y Z vr VIN sg13_hv_pmos w=150u l=2u ng=15 as=3e-11 ad=3e-11 ps=0.000166 pd=0.000166

* loop compensation
xcy VSS Y VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05

* start-up sink and park
xsu Z su_g VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xxpd X pre_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xypd Y pre_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xzpu Z pre_h VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* health check
* The output is fired only while m4 delivers half of m3's current. Below VIN of about
* 1.45 V it does not, so mout is never on with VOUT above VIN.
xdp det Z vr VIN sg13_hv_pmos w=40u l=2u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05  $ 0.27 x m3 against 0.5 x m1
xdn ydn X VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xdnc det pre_c ydn VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xdetpu det pre_h VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xok_p ok_h det VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xok_n ok_h det VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* fire in the VIN domain
xnd_f_p1 f_hb f_h0 VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnd_f_p2 f_hb ok_h VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnd_f_n1 f_hb f_h0 nd_f_m VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xnd_f_n2 nd_f_m ok_h VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xinv_f2_p f_h f_hb VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xinv_f2_n f_h f_hb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xinv_f3_p f_hn f_h VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xinv_f3_n f_hn f_h VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06

* output mirror
xm6 n6 X VSS VSS sg13_lv_nmos w=50u l=0.5u ng=25 as=9.8e-12 ad=9.8e-12 ps=6.18e-05 pd=6.18e-05  $ 25 x m1: 1 mA
xm6c pdg pre_c n6 VSS sg13_hv_nmos w=400u l=0.45u ng=50 as=7.84e-11 ad=7.6e-11 ps=0.0004356 pd=0.000419
xm5 pdg pdg VIN VIN sg13_hv_pmos w=100u l=0.5u ng=10 as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038

* fire switch
xtg_n pg f_h pdg VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xtg_p pg f_hn pdg VIN sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xpgpu pg f_h VIN VIN sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
xmout VOUT pg VIN VIN sg13_hv_pmos w=700u l=0.5u ng=70 as=1.36e-10 ad=1.33e-10 ps=0.0007472 pd=0.0007266  $ 7 x m5: 7 mA into VOUT
.ends pdown
