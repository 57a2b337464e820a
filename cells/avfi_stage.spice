* avfi_stage: two three-cell cascades (a, b) and the output capacitor
.subckt avfi_stage VIN VOUT VDD VDRV VSS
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

* cells 0..2 = 1a 2a 3a, 3..5 = 1b 2b 3b; position 3 links to its own plate
xc1a VIN VOUT VDD VDRV VSS T1A B1A B2A
+ PA1_0 PA2_0 PA3_0 PB1_0 PB2_0 PB3_0
+ SELA1_TPP SELA1_TPN SELA1_TO SELA1_BI SELA1_BO SELA1_BG SELA1_BL SELB1_TPP SELB1_TPN SELB1_TO SELB1_BI SELB1_BO SELB1_BG SELB1_BL avfi_cell
xc2a VIN VOUT VDD VDRV VSS T2A B2A B3A
+ PA1_1 PA2_1 PA3_1 PB1_1 PB2_1 PB3_1
+ SELA2_TPP SELA2_TPN SELA2_TO SELA2_BI SELA2_BO SELA2_BG SELA2_BL SELB2_TPP SELB2_TPN SELB2_TO SELB2_BI SELB2_BO SELB2_BG SELB2_BL avfi_cell
xc3a VIN VOUT VDD VDRV VSS T3A B3A B3A
+ PA1_2 PA2_2 PA3_2 PB1_2 PB2_2 PB3_2
+ SELA3_TPP SELA3_TPN SELA3_TO SELA3_BI SELA3_BO SELA3_BG SELA3_BL SELB3_TPP SELB3_TPN SELB3_TO SELB3_BI SELB3_BO SELB3_BG SELB3_BL avfi_cell
xc1b VIN VOUT VDD VDRV VSS T1B B1B B2B
+ PA1_3 PA2_3 PA3_3 PB1_3 PB2_3 PB3_3
+ SELA1_TPP SELA1_TPN SELA1_TO SELA1_BI SELA1_BO SELA1_BG SELA1_BL SELB1_TPP SELB1_TPN SELB1_TO SELB1_BI SELB1_BO SELB1_BG SELB1_BL avfi_cell
xc2b VIN VOUT VDD VDRV VSS T2B B2B B3B
+ PA1_4 PA2_4 PA3_4 PB1_4 PB2_4 PB3_4
+ SELA2_TPP SELA2_TPN SELA2_TO SELA2_BI SELA2_BO SELA2_BG SELA2_BL SELB2_TPP SELB2_TPN SELB2_TO SELB2_BI SELB2_BO SELB2_BG SELB2_BL avfi_cell
xc3b VIN VOUT VDD VDRV VSS T3B B3B B3B
+ PA1_5 PA2_5 PA3_5 PB1_5 PB2_5 PB3_5
+ SELA3_TPP SELA3_TPN SELA3_TO SELA3_BI SELA3_BO SELA3_BG SELA3_BL SELB3_TPP SELB3_TPN SELB3_TO SELB3_BI SELB3_BO SELB3_BG SELB3_BL avfi_cell

* output capacitor, 400 units of 5 pF
xcout VOUT VSS cap_cmim w=57.735u l=57.735u m=400  $ 2 nF: 30 mV of droop in a 20 ns period at 3 mA
.ends avfi_stage
