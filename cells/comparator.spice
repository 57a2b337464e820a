* comparator: StrongARM latch with a NOR set-reset latch, strobed on CLK rise
* Every device of a matched pair is its own instance, so each takes its own mismatch.
.subckt comparator INP INN CLK VDD VSS FIRE FIREP

* clock buffer
xck1n clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck1p clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck2n clki clkb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ fan-out 4
xck2p clki clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* strongarm core
xtail tail clki VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 3u: CLK to FIREP 1.43 ns at ss_cold
xinp xa INP tail VSS sg13_lv_nmos w=24u l=0.32u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u  $ W*L 7.7 um2
xinn xb INN tail VSS sg13_lv_nmos w=24u l=0.32u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xlna outa outb xa VSS sg13_lv_nmos w=20u l=0.5u ng=10 as=3.8p ad=4.4p ps=23.8u pd=28.4u  $ W*L 10 um2: the latch's share of the offset
xlnb outb outa xb VSS sg13_lv_nmos w=20u l=0.5u ng=10 as=3.8p ad=4.4p ps=23.8u pd=28.4u
xlpa outa outb VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ L 0.25u: low offset sensitivity
xlpb outb outa VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrsa outa clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 100 fF in 1 ns at ss_cold
xrsb outb clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrxa xa clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ no memory of the last decision
xrxb xb clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* differential detectors
* Both outputs dip together before they separate, which an inverter cannot tell from a
* decision. Each detector conducts only once its outputs differ by a PMOS threshold.
xfdp firei outb outa VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdn firei outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds firei low through the dip
xndp nofire outa outb VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndn nofire outa VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nor latch, q = fire
xq1n q nofire VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq2n q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq1p q1 nofire VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq2p q qb q1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1n qb firei VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2n qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1p qb1 firei VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2p qb q qb1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fire buffer
xfb1n fireb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfb1p fireb q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfb2n FIRE fireb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 20 fF in 30 ps
xfb2p FIRE fireb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* firep buffer and its twin on nofire
xpb1n firepb firei VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb1p firepb firei VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2n FIREP firepb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 20 fF in 30 ps
xpb2p FIREP firepb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdmn nofirepb nofire VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ dummy: equal loads on both detectors
xdmp nofirepb nofire VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator
