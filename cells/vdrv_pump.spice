* vdrv_pump: cross-coupled doubler for VDRV = 2 VDD, gated by its own VDRV monitor
.subckt vdrv_pump VDD VSS CLK EN VDRV RDY

* vdrv monitor with hysteresis
xenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenp enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms lvl VDD VDRV VDRV sg13_hv_pmos w=1.4u l=4u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u  $ 1.4u against 0.6u sets the trip offset
xmr ref enb VDD VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 0.3 to 1.1 uA, off with EN low
xmd ref ref VSS VSS sg13_hv_nmos w=1.2u l=4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ L 4u: matching at low current
xmm lvl ref VSS VSS sg13_hv_nmos w=1.2u l=4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmh hys ref VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ a quarter of the mirror: about 110 mV
xmhs lvl lo hys VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlon lo lvl VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ hv: gate up to VDRV
xlop lo lvl VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rdy, set once VDRV is up, held until EN falls
xron1 rdyb EN rx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xron2 rx lvl VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xron3 rx RDY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrop1 rdyb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrop2 ry lvl VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrop3 rdyb RDY ry VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdn RDY rdyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdp RDY rdyb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clock gating
* While stopped the pump rests with phi1 high and phi2 low, so every switch is off.
* Resting with both plates low turns all four switches partly on and bleeds VDRV into VDD.
xckn ckb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xckp ckb CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg2n1 g2b ckb g2s VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xg2n2 g2s EN g2t VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xg2n3 g2t lo VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xg2p1 g2b ckb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg2p2 g2b EN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg2p3 g2b lo VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg1n g1b g2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg1p g1b g2b VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* bottom-plate drivers, taper 4
xb1an h1a g1b VSS VSS sg13_lv_nmos w=1.875u l=0.13u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
xb1ap h1a g1b VDD VDD sg13_lv_pmos w=5.625u l=0.13u ng=1 as=1.913p ad=1.913p ps=11.93u pd=11.93u
xb1bn h1b h1a VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u
xb1bp h1b h1a VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=4 as=5.963p ad=4.275p ps=35.87u pd=24.02u
xb1cn phi1 h1b VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  $ 30u: 25 ohm at ss_cold
xb1cp phi1 h1b VDD VDD sg13_lv_pmos w=90u l=0.13u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u  $ 3x the NMOS
xb2an h2a g2b VSS VSS sg13_lv_nmos w=1.875u l=0.13u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
xb2ap h2a g2b VDD VDD sg13_lv_pmos w=5.625u l=0.13u ng=1 as=1.913p ad=1.913p ps=11.93u pd=11.93u
xb2bn h2b h2a VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u
xb2bp h2b h2a VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=4 as=5.963p ad=4.275p ps=35.87u pd=24.02u
xb2cn phi2 h2b VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xb2cp phi2 h2b VDD VDD sg13_lv_pmos w=90u l=0.13u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u

* flying capacitors
xcf1 n1 phi1 cap_cmim w=50u l=50u m=21  $ 78.8 pF: 140 ohm of SSL at cap_bcs
xcf2 n2 phi2 cap_cmim w=50u l=50u m=21
cbp1 phi1 VSS 0.45p  $ estimate: bottom plate to substrate
cbp2 phi2 VSS 0.45p  $ estimate
cwn1 n1 VSS 20f  $ estimate: wire to the switches
cwn2 n2 VSS 20f  $ estimate

* gate boost of the charging switches
* A small unloaded doubler drives xn's gates to about 1.9 VDD from the first cycles,
* where n1 and n2 would follow VDRV.
xca1 a1 phi1 cap_cmim w=50u l=50u m=3  $ 11.3 pF: 7x xn's gate
xca2 a2 phi2 cap_cmim w=50u l=50u m=3
xa1 a1 a2 VDD VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ 60u: fills 11 pF in a few cycles
xa2 a2 a1 VDD VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* switches
xn1 n1 a2 VDD VSS sg13_hv_nmos w=600u l=0.45u ng=60 as=117p ad=114p ps=643.4u pd=622.8u  $ 600u: more gains nothing
xn2 n2 a1 VDD VSS sg13_hv_nmos w=600u l=0.45u ng=60 as=117p ad=114p ps=643.4u pd=622.8u
xp1 n1 n2 VDRV VDRV sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=435.8u pd=415.2u  $ 400u: about 70 ohm at ss_cold
xp2 n2 n1 VDRV VDRV sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* storage
xcs VSS VDRV VSS VSS sg13_hv_nmos w=10u l=5u ng=1 m=448 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 100 pF of hv gate: a 10 pC burst steps VDRV 100 mV
.ends vdrv_pump
