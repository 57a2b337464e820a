* reg_tap: the regulation comparator's inputs, VOUT scaled by 272/273 and VREF, equal in impedance
.subckt reg_tap VOUT VREF VSS VOUTS VREFS

* VOUT to VOUTS: 8 units in parallel, 5.5 kohm, against 34 units in series to VSS, 1.5 Mohm:
* VOUTS = VOUT 272/273, so VOUT regulates 4.0 mV above VREF at VREF 1.09 V
xrt1 VOUT VOUTS VSS rhigh w=1u l=29.68u  $ vref_div's unit, 44 kohm at tt: one material, the ratio holds over corners
xrt2 VOUT VOUTS VSS rhigh w=1u l=29.68u
xrt3 VOUT VOUTS VSS rhigh w=1u l=29.68u
xrt4 VOUT VOUTS VSS rhigh w=1u l=29.68u
xrt5 VOUT VOUTS VSS rhigh w=1u l=29.68u
xrt6 VOUT VOUTS VSS rhigh w=1u l=29.68u
xrt7 VOUT VOUTS VSS rhigh w=1u l=29.68u
xrt8 VOUT VOUTS VSS rhigh w=1u l=29.68u
xrb34 VOUTS b33 VSS rhigh w=1u l=29.68u  $ 0.73 uA from VOUT at 1.1 V
xrb33 b33 b32 VSS rhigh w=1u l=29.68u
xrb32 b32 b31 VSS rhigh w=1u l=29.68u
xrb31 b31 b30 VSS rhigh w=1u l=29.68u
xrb30 b30 b29 VSS rhigh w=1u l=29.68u
xrb29 b29 b28 VSS rhigh w=1u l=29.68u
xrb28 b28 b27 VSS rhigh w=1u l=29.68u
xrb27 b27 b26 VSS rhigh w=1u l=29.68u
xrb26 b26 b25 VSS rhigh w=1u l=29.68u
xrb25 b25 b24 VSS rhigh w=1u l=29.68u
xrb24 b24 b23 VSS rhigh w=1u l=29.68u
xrb23 b23 b22 VSS rhigh w=1u l=29.68u
xrb22 b22 b21 VSS rhigh w=1u l=29.68u
xrb21 b21 b20 VSS rhigh w=1u l=29.68u
xrb20 b20 b19 VSS rhigh w=1u l=29.68u
xrb19 b19 b18 VSS rhigh w=1u l=29.68u
xrb18 b18 b17 VSS rhigh w=1u l=29.68u
xrb17 b17 b16 VSS rhigh w=1u l=29.68u
xrb16 b16 b15 VSS rhigh w=1u l=29.68u
xrb15 b15 b14 VSS rhigh w=1u l=29.68u
xrb14 b14 b13 VSS rhigh w=1u l=29.68u
xrb13 b13 b12 VSS rhigh w=1u l=29.68u
xrb12 b12 b11 VSS rhigh w=1u l=29.68u
xrb11 b11 b10 VSS rhigh w=1u l=29.68u
xrb10 b10 b9 VSS rhigh w=1u l=29.68u
xrb9 b9 b8 VSS rhigh w=1u l=29.68u
xrb8 b8 b7 VSS rhigh w=1u l=29.68u
xrb7 b7 b6 VSS rhigh w=1u l=29.68u
xrb6 b6 b5 VSS rhigh w=1u l=29.68u
xrb5 b5 b4 VSS rhigh w=1u l=29.68u
xrb4 b4 b3 VSS rhigh w=1u l=29.68u
xrb3 b3 b2 VSS rhigh w=1u l=29.68u
xrb2 b2 b1 VSS rhigh w=1u l=29.68u
xrb1 b1 VSS VSS rhigh w=1u l=29.68u
xct VOUT VOUTS cap_cmim w=51.6u l=51.6u  $ 4 pF: VOUTS follows VOUT's ripple, and a strobe's 37 fC kicks it 9 mV

* VREF to VREFS: the same 5.5 kohm and 4 pF, so a strobe kicks both inputs alike
xrr1 VREF VREFS VSS rhigh w=1u l=29.68u
xrr2 VREF VREFS VSS rhigh w=1u l=29.68u
xrr3 VREF VREFS VSS rhigh w=1u l=29.68u
xrr4 VREF VREFS VSS rhigh w=1u l=29.68u
xrr5 VREF VREFS VSS rhigh w=1u l=29.68u
xrr6 VREF VREFS VSS rhigh w=1u l=29.68u
xrr7 VREF VREFS VSS rhigh w=1u l=29.68u
xrr8 VREF VREFS VSS rhigh w=1u l=29.68u
xcr VREFS VSS cap_cmim w=51.6u l=51.6u
.ends reg_tap
