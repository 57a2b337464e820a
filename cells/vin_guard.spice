* vin_guard: VIN divider, tap mux and one comparator against VREFG
.subckt vin_guard VIN VDD VSS CLK EN GEN GSEL3 GSEL2 GSEL1 GSEL0 VREFG GFIRE

* strobe, gclk = clk & gen
xnd_p1 gclk_b CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_p2 gclk_b GEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_n1 gclk_b CLK nd_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xnd_n2 nd_m GEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xgc_p gclk gclk_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xgc_n gclk gclk_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* EN to the VIN domain
xen_p en_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xen_n en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xls_n1 en_hb EN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xls_n2 en_h en_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xls_p1 en_hb en_h VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xls_p2 en_h en_hb VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* divider, 102 units
xsw vtop en_hb VIN VIN sg13_hv_pmos w=10u l=0.45u ng=2 as=2.7e-12 ad=1.5e-12 ps=1.668e-05 pd=7.68e-06  $ about 1 kohm: 0.3 % of the divider
xs5 vtop t38 VSS rhigh w=2u l=292.6u  $ 64 units; w 2u, 16x the area of w 0.5u: a quarter of the taps' mismatch
xs4 t38 t26 VSS rhigh w=2u l=54.79u  $ 12 units
xs3 t26 t23 VSS rhigh w=2u l=13.61u  $ 3 units
xs2 t23 t20 VSS rhigh w=2u l=14.16u  $ 3.12 units
xs1 t20 VSS VSS rhigh w=2u l=90.81u  $ 19.88 units: the 2:1 ceiling about 0.07 V above 3.3 V, over 3 sigma of mismatch

* tap mux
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
xcin gin VSS cap_cmim w=25.8u l=25.8u  $ 1 pF, equal to VREFG's: common-mode kick

* comparator, gfire = 1 above VREFG
xcmp VREFG gin gclk VDD VSS GFIRE gfirep comparator
.ends vin_guard
