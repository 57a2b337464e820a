* scsupply: the libscrationalsupply macro
.subckt scsupply VIN VOUT VDD VSS CLK VREF EN RATIO1 RATIO0 PGOOD

* comparators, strobed while EN is high
xclkg clk_en CLK EN VDD VSS sg13g2_and2_1
xcmp VOUT VREF clk_en VDD VSS fire firep comparator
xcmplo VOUT vref_lo clk_en VDD VSS below below_p comparator
xvdiv VREF VSS vref_lo vref_g vref_div

* vin guard
xguard VIN VDD VSS CLK EN gen gsel3 gsel2 gsel1 gsel0 vref_g gfire vin_guard

* logic, run by d_cosim
* The bridges' 10 ps in and 50 ps out stand in for the gates of the firep to tog path.
aadc [CLK EN RATIO1 RATIO0 gfire below fire firep vdrv_rdy]
+ [d_clk d_en d_r1 d_r0 d_gfire d_below d_fire d_firep d_vrdy] ctrl_in
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [d_clk d_en d_r1 d_r0 d_gfire d_below d_fire d_firep d_vrdy]
+ [d_tog5 d_tog4 d_tog3 d_tog2 d_tog1 d_tog0 d_init5 d_init4 d_init3 d_init2 d_init1 d_init0
+ d_sela1_bl d_sela1_bg d_sela1_bo d_sela1_bi d_sela1_to d_sela1_tpn d_sela1_tpp d_selb1_bl
+ d_selb1_bg d_selb1_bo d_selb1_bi d_selb1_to d_selb1_tpn d_selb1_tpp d_rst_n d_pre d_dis1 d_dis2
+ d_sela2_bl d_sela2_bg d_sela2_bo d_sela2_bi d_sela2_to d_sela2_tpn d_sela2_tpp d_selb2_bl
+ d_selb2_bg d_selb2_bo d_selb2_bi d_selb2_to d_selb2_tpn d_selb2_tpp d_sela3_bl d_sela3_bg
+ d_sela3_bo d_sela3_bi d_sela3_to d_sela3_tpn d_sela3_tpp d_selb3_bl d_selb3_bg d_selb3_bo
+ d_selb3_bi d_selb3_to d_selb3_tpn d_selb3_tpp d_pgood_i d_r34a d_r34b d_gen d_gsel3 d_gsel2 d_gsel1
+ d_gsel0 d_pshort] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scsupply_ctrl.vvp"] delay=20p
adac [d_tog5 d_tog4 d_tog3 d_tog2 d_tog1 d_tog0 d_init5 d_init4 d_init3 d_init2 d_init1 d_init0
+ d_sela1_bl d_sela1_bg d_sela1_bo d_sela1_bi d_sela1_to d_sela1_tpn d_sela1_tpp d_selb1_bl
+ d_selb1_bg d_selb1_bo d_selb1_bi d_selb1_to d_selb1_tpn d_selb1_tpp d_rst_n d_pre d_dis1 d_dis2
+ d_sela2_bl d_sela2_bg d_sela2_bo d_sela2_bi d_sela2_to d_sela2_tpn d_sela2_tpp d_selb2_bl
+ d_selb2_bg d_selb2_bo d_selb2_bi d_selb2_to d_selb2_tpn d_selb2_tpp d_sela3_bl d_sela3_bg
+ d_sela3_bo d_sela3_bi d_sela3_to d_sela3_tpn d_sela3_tpp d_selb3_bl d_selb3_bg d_selb3_bo
+ d_selb3_bi d_selb3_to d_selb3_tpn d_selb3_tpp d_pgood_i d_r34a d_r34b d_gen d_gsel3 d_gsel2 d_gsel1
+ d_gsel0 d_pshort]
+ [tog5 tog4 tog3 tog2 tog1 tog0 init5 init4 init3 init2 init1 init0 SELA1_BL SELA1_BG SELA1_BO
+ SELA1_BI SELA1_TO SELA1_TPN SELA1_TPP SELB1_BL SELB1_BG SELB1_BO SELB1_BI SELB1_TO SELB1_TPN
+ SELB1_TPP rst_n pre dis1 dis2 SELA2_BL SELA2_BG SELA2_BO SELA2_BI SELA2_TO SELA2_TPN SELA2_TPP
+ SELB2_BL SELB2_BG SELB2_BO SELB2_BI SELB2_TO SELB2_TPN SELB2_TPP SELA3_BL SELA3_BG SELA3_BO
+ SELA3_BI SELA3_TO SELA3_TPN SELA3_TPP SELB3_BL SELB3_BG SELB3_BO SELB3_BI SELB3_TO SELB3_TPN
+ SELB3_TPP pgood_i r34a r34b gen gsel3 gsel2 gsel1 gsel0 pshort] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)

* The logic's VDD draw is not simulated: 25 uA while EN is high is an estimate, and 50 nA
* while EN is low a placeholder.
blogic VDD VSS i=50n+25u*(v(EN)>{vdd/2})
xpg PGOOD pgood_i VDD VSS sg13g2_buf_1

* clock generators, one a cell
xclk0 tog0 rst_n init0 VDD VSS PA1_0 PA2_0 PA3_0 PB1_0 PB2_0 PB3_0 clkgen
xclk1 tog1 rst_n init1 VDD VSS PA1_1 PA2_1 PA3_1 PB1_1 PB2_1 PB3_1 clkgen
xclk2 tog2 rst_n init2 VDD VSS PA1_2 PA2_2 PA3_2 PB1_2 PB2_2 PB3_2 clkgen
xclk3 tog3 rst_n init3 VDD VSS PA1_3 PA2_3 PA3_3 PB1_3 PB2_3 PB3_3 clkgen
xclk4 tog4 rst_n init4 VDD VSS PA1_4 PA2_4 PA3_4 PB1_4 PB2_4 PB3_4 clkgen
xclk5 tog5 rst_n init5 VDD VSS PA1_5 PA2_5 PA3_5 PB1_5 PB2_5 PB3_5 clkgen

* driver rail
xpump VDD VSS CLK EN VDRV vdrv_rdy vdrv_pump

* precharge firing
* While the stage runs, the precharge fires only below the in-band threshold and until
* the CLK fall, so it and a packet together cannot lift VOUT far past VREF.
xpfs pf_s firep below VDD VSS sg13g2_and2_1
xpfm pfire fire pf_s pshort VDD VSS sg13g2_mux2_1

* power-down and precharge
xpd dis1 dis2 r34a r34b pre pfire VDD VIN VOUT VSS T1A B1A T2A B2A T3A B3A T1B B1B T2B B2B T3B B3B pdown

* power stage
xstage VIN VOUT VDD VDRV VSS
+ T1A B1A T2A B2A T3A B3A T1B B1B T2B B2B T3B B3B
+ PA1_0 PA2_0 PA3_0 PB1_0 PB2_0 PB3_0
+ PA1_1 PA2_1 PA3_1 PB1_1 PB2_1 PB3_1
+ PA1_2 PA2_2 PA3_2 PB1_2 PB2_2 PB3_2
+ PA1_3 PA2_3 PA3_3 PB1_3 PB2_3 PB3_3
+ PA1_4 PA2_4 PA3_4 PB1_4 PB2_4 PB3_4
+ PA1_5 PA2_5 PA3_5 PB1_5 PB2_5 PB3_5
+ SELA1_TPP SELA1_TPN SELA1_TO SELA1_BI SELA1_BO SELA1_BG SELA1_BL SELB1_TPP SELB1_TPN SELB1_TO SELB1_BI SELB1_BO SELB1_BG SELB1_BL
+ SELA2_TPP SELA2_TPN SELA2_TO SELA2_BI SELA2_BO SELA2_BG SELA2_BL SELB2_TPP SELB2_TPN SELB2_TO SELB2_BI SELB2_BO SELB2_BG SELB2_BL
+ SELA3_TPP SELA3_TPN SELA3_TO SELA3_BI SELA3_BO SELA3_BG SELA3_BL SELB3_TPP SELB3_TPN SELB3_TO SELB3_BI SELB3_BO SELB3_BG SELB3_BL
+ avfi_stage
.ends scsupply
