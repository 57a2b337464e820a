* vin_guard: VIN against the selected ratio's ceiling (design review DR-10) and the 2:1 VIN-high
* flag that bounds the packet (RV-9); one comparator instance, strobed by the logic
*
* A switched divider of VIN (on while EN is high, off in power-down) with four taps, one of which
* a transmission-gate mux (one-hot GSEL3..0 from the logic) passes to the comparator, against
* VREFG = 0.6 VREF = 0.654 V (vref_div). GFIRE (the comparator's latched FIRE) is 1 when the tap
* is above VREFG. The logic (rtl/guard_ctrl.sv) strobes it once every 4 CLK periods (GEN, ANDed
* with CLK here) and changes GSEL only on a CLK fall after a strobe.
*
*   tap (units of 102 from VSS)  trips at VIN = 0.654 V x 102 / n   use
*   GSEL3  t38                   1.755 V    3:4 ceiling 1.7 V (+0.1 V: 1.8 V)
*   GSEL2  t26                   2.566 V    4:3 ceiling 2.5 V (2.6 V)
*   GSEL1  t20                   3.335 V    2:1 ceiling 3.3 V (3.4 V)
*   GSEL0  t23                   2.900 V    2:1 VIN-high: one cell a firing above it (RV-9)
* Each threshold sits about halfway between the span's end and its end + 0.1 V, so that the
* comparator's offset (3 sigma 12 mV at the tap, 32 mV at VIN for t38), the divider's ratio and
* the top switch's resistance (about 0.3 % of the divider) keep OVER low inside the span and high
* beyond the end + 0.1 V.
*
* Divider: 102 units of 3.24 kohm (330 kohm at tt): 10 uA and 33 uW at VIN 3.3 V, 20 uW at 2.6 V,
* only while EN is high. Tap resistance 66 to 78 kohm. The segments between taps are single rhigh
* strips of n units: R = 3238 ohm/um x l + 321 ohm (the kit's rhigh at tt: 3238 ohm a um of
* length at w 0.5 um, 321 ohm of heads), so l = (3240 n - 321)/3238 um; the heads' share moves the
* ratio by under 0.3 % over the corners. Taps at VIN 3.3 V: t38 1.23 V at most (lv mux and
* comparator within VDD + 0.15 V).
* Decoupling: the comparator's input node gin has 1 pF of MIM, equal to VREFG's, so each strobe's
* kick (about 37 fC, 37 mV) is common-mode; an unbalanced 0.4 pF against 2 pF shifted the decision
* by 10 to 20 mV (tt, hand run). gin settles through tap and mux in tau of about 80 ns, hence the
* logic's three decisions not taken after each change of tap or EN rise.
* Power-down: the top switch (hv PMOS, gate from a VIN-level shifter, no static current) opens, the
* taps fall to VSS; nothing in the VIN domain draws more than leakage.
*
* Ports: VIN VDD VSS CLK EN GEN GSEL3 GSEL2 GSEL1 GSEL0 VREFG GFIRE
.subckt vin_guard VIN VDD VSS CLK EN GEN GSEL3 GSEL2 GSEL1 GSEL0 VREFG GFIRE

*** strobe: gclk = CLK & GEN (lv NAND and inverter)
xnd_p1 gclk_b CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06      $ minimal logic
xnd_p2 gclk_b GEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_n1 gclk_b CLK nd_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_n2 nd_m GEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xgc_p gclk gclk_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06     $ the comparator's CLK pin: one small gate
xgc_n gclk gclk_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

*** EN to the VIN domain: en_hb = VIN while EN is low, 0 while EN is high (as pdown's shifters:
*** 4 um NMOS at Vgs = VDD overpower the 1 um x 1 um PMOS at every corner and VIN)
xen_p en_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xen_n en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xls_n1 en_hb EN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xls_n2 en_h en_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xls_p1 en_hb en_h VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xls_p2 en_h en_hb VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

*** divider: top switch and 102 units from vtop to VSS
xsw vtop en_hb VIN VIN sg13_hv_pmos w=10u l=0.45u ng=2 as=2.7e-12 ad=1.5e-12 ps=1.668e-05 pd=7.68e-06  $ R_on about 1 kohm at VIN 1.75 V: 0.3 % of the divider
xs5 vtop t38 VSS rhigh w=0.5u l=63.94u     $ 64 units
xs4 t38 t26 VSS rhigh w=0.5u l=11.91u      $ 12 units
xs3 t26 t23 VSS rhigh w=0.5u l=2.903u      $ 3 units
xs2 t23 t20 VSS rhigh w=0.5u l=2.903u      $ 3 units
xs1 t20 VSS VSS rhigh w=0.5u l=19.91u      $ 20 units

*** mux: lv transmission gates, 2 um each (about 10 kohm at a 0.65 V signal, ss_cold), to gin
xsb3_p gsel3_b GSEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xsb3_n gsel3_b GSEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xsb2_p gsel2_b GSEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xsb2_n gsel2_b GSEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xsb1_p gsel1_b GSEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xsb1_n gsel1_b GSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xsb0_p gsel0_b GSEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xsb0_n gsel0_b GSEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xtg3_n gin GSEL3 t38 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xtg3_p gin gsel3_b t38 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xtg2_n gin GSEL2 t26 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xtg2_p gin gsel2_b t26 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xtg1_n gin GSEL1 t20 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xtg1_p gin gsel1_b t20 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xtg0_n gin GSEL0 t23 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xtg0_p gin gsel0_b t23 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xcin gin VSS cap_cmim w=25.8u l=25.8u      $ 1 pF: equal to VREFG's, the strobe's kick common-mode

*** comparator: FIRE = 1 when INP (VREFG) < INN (tap)
xcmp VREFG gin gclk VDD VSS GFIRE gfirep comparator
.ends vin_guard
