* drv_rsbd_ng: BG's driver, G at VSS or VDRV
.subckt drv_rsbd_ng PA SELA PB SELB VDD VDRV VSS SA SB G nu=1
xdec PA SELA PB SELB in inb VDD VSS drv_rsbd_dec

* level shifter to vdrv
xlsn1 x in VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  $ 12u: 2:1 over its load at ss_cold
xlsn2 xb inb VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
xlsp1 x xb VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2u: 25 fF in about 0.2 ns
xlsp2 xb x VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverters
xbn xo xb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ fast edge at turn-off
xbp xo xb VDRV VDRV sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xop G xo VDRV VDRV sg13_hv_pmos w={4u*nu} l=0.4u ng=2 as={1.36p*nu} ad={0.68p*nu} ps={9.36u*nu} pd={4.68u*nu}  $ 4u a unit: a unit gate in 0.15 ns at ss_cold
xon G xo VSS VSS sg13_hv_nmos w={2u*nu} l=0.45u ng=1 as={0.68p*nu} ad={0.68p*nu} ps={4.68u*nu} pd={4.68u*nu}  $ 2u a unit: turn-off edge
xok G inb VSS VSS sg13_hv_nmos w={0.5u*nu} l=0.45u ng=1 as={0.17p*nu} ad={0.17p*nu} ps={1.68u*nu} pd={1.68u*nu}  $ VDD-gated: holds G low without VDRV
.ends drv_rsbd_ng
