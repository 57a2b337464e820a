* vref_div: 24/25 and 15/25 of VREF, decoupled
.subckt vref_div VREF VSS VREF_LO VREF_G

* 25 equal units
xr25 VREF VREF_LO VSS rhigh w=1u l=29.68u  $ 44 kohm at tt; w 1u, 4x the area of w 0.5u: half the taps' mismatch
xr24 VREF_LO r23 VSS rhigh w=1u l=29.68u
xr23 r23 r22 VSS rhigh w=1u l=29.68u
xr22 r22 r21 VSS rhigh w=1u l=29.68u
xr21 r21 r20 VSS rhigh w=1u l=29.68u
xr20 r20 r19 VSS rhigh w=1u l=29.68u
xr19 r19 r18 VSS rhigh w=1u l=29.68u
xr18 r18 r17 VSS rhigh w=1u l=29.68u
xr17 r17 r16 VSS rhigh w=1u l=29.68u
xr16 r16 VREF_G VSS rhigh w=1u l=29.68u
xr15 VREF_G r14 VSS rhigh w=1u l=29.68u
xr14 r14 r13 VSS rhigh w=1u l=29.68u
xr13 r13 r12 VSS rhigh w=1u l=29.68u
xr12 r12 r11 VSS rhigh w=1u l=29.68u
xr11 r11 r10 VSS rhigh w=1u l=29.68u
xr10 r10 r9 VSS rhigh w=1u l=29.68u
xr9 r9 r8 VSS rhigh w=1u l=29.68u
xr8 r8 r7 VSS rhigh w=1u l=29.68u
xr7 r7 r6 VSS rhigh w=1u l=29.68u
xr6 r6 r5 VSS rhigh w=1u l=29.68u
xr5 r5 r4 VSS rhigh w=1u l=29.68u
xr4 r4 r3 VSS rhigh w=1u l=29.68u
xr3 r3 r2 VSS rhigh w=1u l=29.68u
xr2 r2 r1 VSS rhigh w=1u l=29.68u
xr1 r1 VSS VSS rhigh w=1u l=29.68u

* decoupling
xclo VREF_LO VSS cap_cmim w=73u l=73u  $ 8 pF: a strobe kicks the tap 4.6 mV
xcg VREF_G VSS cap_cmim w=25.8u l=25.8u  $ 1 pF, equal to vin_guard's input
.ends vref_div
