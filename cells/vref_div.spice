* vref_div: fractions of the bench reference VREF for the in-band (PGOOD) comparator and vin_guard
*
* 25 equal rhigh units from VREF (1.09 V) to VSS, 44 kohm each at tt (1.1 Mohm in all, 1.0 uA
* from the bench reference, always on with it; equal units, so the ratios hold at every corner):
*   VREF_LO = 24/25 VREF = 1.046 V   in-band threshold (PGOOD), the wake-up row's 5 % band
*   VREF_G  = 15/25 VREF = 0.654 V   vin_guard's reference (VIN/102 taps, see vin_guard)
* Both taps are decoupled by MIM (design review RV-5): a StrongARM strobe pulls about 37 fC from
* each input (measured on cells/comparator.spice, tt), which kicked the undecoupled 38 kohm tap of
* the first cut by 0.1 to 0.4 V within its 44 mV window. With 8 pF the kick is about 4.6 mV;
* VREF_G gets 1 pF, the same as the guard's other input, so there the kick is common-mode.
* Settling with VREF: 38 kohm x 8 pF = 0.3 us, 240 kohm x 1 pF = 0.24 us (VREF is up before EN).
* Layout: the 25 units side by side in one row with a dummy at each end; the caps beside them.
*
* Ports: VREF VSS VREF_LO VREF_G
.subckt vref_div VREF VSS VREF_LO VREF_G
xr25 VREF VREF_LO VSS rhigh w=0.5u l=13.5u   $ unit: 44 kohm at tt; 1 uA from VREF in all
xr24 VREF_LO r23 VSS rhigh w=0.5u l=13.5u
xr23 r23 r22 VSS rhigh w=0.5u l=13.5u
xr22 r22 r21 VSS rhigh w=0.5u l=13.5u
xr21 r21 r20 VSS rhigh w=0.5u l=13.5u
xr20 r20 r19 VSS rhigh w=0.5u l=13.5u
xr19 r19 r18 VSS rhigh w=0.5u l=13.5u
xr18 r18 r17 VSS rhigh w=0.5u l=13.5u
xr17 r17 r16 VSS rhigh w=0.5u l=13.5u
xr16 r16 VREF_G VSS rhigh w=0.5u l=13.5u
xr15 VREF_G r14 VSS rhigh w=0.5u l=13.5u
xr14 r14 r13 VSS rhigh w=0.5u l=13.5u
xr13 r13 r12 VSS rhigh w=0.5u l=13.5u
xr12 r12 r11 VSS rhigh w=0.5u l=13.5u
xr11 r11 r10 VSS rhigh w=0.5u l=13.5u
xr10 r10 r9 VSS rhigh w=0.5u l=13.5u
xr9 r9 r8 VSS rhigh w=0.5u l=13.5u
xr8 r8 r7 VSS rhigh w=0.5u l=13.5u
xr7 r7 r6 VSS rhigh w=0.5u l=13.5u
xr6 r6 r5 VSS rhigh w=0.5u l=13.5u
xr5 r5 r4 VSS rhigh w=0.5u l=13.5u
xr4 r4 r3 VSS rhigh w=0.5u l=13.5u
xr3 r3 r2 VSS rhigh w=0.5u l=13.5u
xr2 r2 r1 VSS rhigh w=0.5u l=13.5u
xr1 r1 VSS VSS rhigh w=0.5u l=13.5u
xclo VREF_LO VSS cap_cmim w=73u l=73u      $ 8 pF: the in-band comparator's kick about 4.6 mV
xcg VREF_G VSS cap_cmim w=25.8u l=25.8u    $ 1 pF: equal to vin_guard's input cap (common-mode kick)
.ends vref_div
