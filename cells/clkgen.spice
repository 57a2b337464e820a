* clkgen: phase flip-flop and non-overlapping class enables of one AVFI cell
.subckt clkgen TOG RST_B INIT VDD VSS PA1 PA2 PA3 PB1 PB2 PB3

* reset and clock inverters
xrstn rst RST_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives four NOR inputs
xrstp rst RST_B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xckn ckb TOG VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives the four transmission gates
xckp ckb TOG VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* toggle flip-flop, master
xm1n qb ckb m VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm1p qb TOG m VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1 mb m VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 mb rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 mx m VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.2p ps=2.68u pd=1.4u
xmp2 mb rst mx VDD sg13_lv_pmos w=1u l=0.13u as=0.2p ad=0.34p ps=1.4u pd=2.68u
xmfn mf mb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ master keeper
xmfp mf mb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2n mf TOG m VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2p mf ckb m VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slave, q = nor(s, rst)
xs1n mb TOG s VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1p mb ckb s VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqn1 q s VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1u/2u: q carries the TOG edge
xqn2 q rst VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp1 qx s VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.4p ps=4.68u pd=2.4u
xqp2 q rst qx VDD sg13_lv_pmos w=2u l=0.13u as=0.4p ad=0.68p ps=2.4u pd=4.68u
xqbn qb q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1u/2u: qb carries the TOG edge
xqbp qb q VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2n qb ckb s VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2p qb TOG s VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase muxes
xinn initb INIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ static
xinp initb INIT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xx1n q initb ph VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1u: one nand3 input
xx1p q INIT ph VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xx2n qb INIT ph VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xx2p qb initb ph VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy1n qb initb phb VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy1p qb INIT phb VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy2n q INIT phb VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy2p q initb phb VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase enables
xpha phb RST_B a_ok PA1 PA2 PA3 VDD VSS clkgen_phase
xphb ph RST_B b_ok PB1 PB2 PB3 VDD VSS clkgen_phase

* non-overlap
* A skewed inverter reads each phase's falling PX3 RC near the NMOS threshold, so the
* gap is shorter at ss_cold, where the gates around it are slower.
xrna PA3 a3d VSS rppd w=0.5u l=20u  $ 10.4 kohm
xcna a3d VSS cap_cmim w=5.4u l=5.4u  $ 44 fF: 0.5 ns of dead time at ff_hot
xokbn b_ok a3d VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4u against 1u: threshold near the NMOS's
xokbp b_ok a3d VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnb PB3 b3d VSS rppd w=0.5u l=20u
xcnb b3d VSS cap_cmim w=5.4u l=5.4u
xokan a_ok b3d VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xokap a_ok b3d VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends clkgen

* clkgen_phase: enables of one phase, bottom-plate classes first
.subckt clkgen_phase REQ RSTB OK P1 P2 P3 VDD VSS

* nand3 master, low while the phase runs
xen1 eb REQ e1 VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=0.6p ps=6.68u pd=3.4u  $ 3u: three in series
xen2 e1 RSTB e2 VSS sg13_lv_nmos w=3u l=0.13u as=0.6p ad=0.6p ps=3.4u pd=3.4u
xen3 e2 OK VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.6p ad=1.02p ps=3.4u pd=6.68u
xep1 eb REQ VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 3u: turn-off edge
xep2 eb RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xep3 eb OK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* P1 and P3 = not eb, P2 one RC step later
xo1n P1 eb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo1p P1 eb VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr2 eb d2b VSS rppd w=0.5u l=14u  $ 14 um into 37.5 fF: class step 0.3 ns at ff_hot
xc2 d2b VSS cap_cmim w=5u l=5u
xo2n1 P2 eb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xo2n2 P2 d2b VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 1.5u: reads the falling RC low
xo2p1 o2x eb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.8p ps=8.68u pd=4.4u  $ series pair, 2u in effect
xo2p2 P2 d2b o2x VDD sg13_lv_pmos w=4u l=0.13u as=0.8p ad=1.36p ps=4.4u pd=8.68u
xo3n P3 eb VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 3u: its fall starts the gap
xo3p P3 eb VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends clkgen_phase
