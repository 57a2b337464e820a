* drv_rsbd_n: bootstrapped NMOS switch driver, gate parked at VSS, on at k(SB + VDRV)
.subckt drv_rsbd_n PA SELA PB SELB VDD VDRV VSS SA SB G nu=1 kb=1.5
xdec PA SELA PB SELB in inb VDD VSS drv_rsbd_dec

* level shifter to vdrv
xlsn1 x in VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  $ 12u: 2:1 over its load at ss_cold
xlsn2 xb inb VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
xlsp1 x xb VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2u: 25 fF in about 0.2 ns
xlsp2 xb x VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bootstrap capacitor and refresh
xcb tp bt cap_cmim w={sqrt(kb*nu)*25.8u} l={sqrt(kb*nu)*25.8u}
xmpt tp G VDRV tp sg13_hv_pmos w={4u*nu} l=0.4u ng=2 as={1.36p*nu} ad={0.68p*nu} ps={9.36u*nu} pd={4.68u*nu}  $ 4u a unit: refills cb in about 1.5 ns

* pass gate tp to G
xmpg G xg tp tp sg13_hv_pmos w={6u*nu} l=0.4u ng=2 as={2.04p*nu} ad={1.02p*nu} ps={13.36u*nu} pd={6.68u*nu}  $ 6u a unit: a unit gate in about 0.2 ns
xmxh xg xb VDRV VDRV sg13_hv_pmos w={1u*nu} l=0.4u ng=1 as={0.34p*nu} ad={0.34p*nu} ps={2.68u*nu} pd={2.68u*nu}  $ xg to VDRV while off
xmxk xg xb bt VSS sg13_hv_nmos w={1u*nu} l=0.45u ng=1 as={0.34p*nu} ad={0.34p*nu} ps={2.68u*nu} pd={2.68u*nu}  $ xg to bt as xb rises: mpg opens at once
xmxl xg G bt VSS sg13_hv_nmos w={0.5u*nu} l=0.45u ng=1 as={0.17p*nu} ad={0.17p*nu} ps={1.68u*nu} pd={1.68u*nu}  $ holds xg at bt: mpg sees at most k*VDRV
xmxh2 xg G tp tp sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ weak tie of xg to tp while G is low

* bottom plate: VSS while off, SB while on
xmpb bt x VSS VSS sg13_hv_nmos w={2u*nu} l=0.45u ng=1 as={0.68p*nu} ad={0.68p*nu} ps={4.68u*nu} pd={4.68u*nu}  $ 2u a unit: carries the refresh

* mpb2 holds bt at VSS when VDRV collapses. Without it bt is pushed below VSS, mpg
* opens and mbs bootstraps G with in low.
xmpb2 bt inb VSS VSS sg13_hv_nmos w={0.5u*nu} l=0.45u ng=1 as={0.17p*nu} ad={0.17p*nu} ps={1.68u*nu} pd={1.68u*nu}  $ holds only
xmbs2 bt xb SB VSS sg13_hv_nmos w={2u*nu} l=0.45u ng=1 as={0.68p*nu} ad={0.68p*nu} ps={4.68u*nu} pd={4.68u*nu}  $ 2u a unit: gate charge at turn-on
xmbs bt G SB VSS sg13_hv_nmos w={4u*nu} l=0.45u ng=2 as={1.36p*nu} ad={0.68p*nu} ps={9.36u*nu} pd={4.68u*nu}  $ 4u a unit: bt on SB through the on time

* cascoded pull-down of G, VDRV path and VDD-only path
xmcs G VDRV m VSS sg13_hv_nmos w={4u*nu} l=0.45u ng=2 as={1.36p*nu} ad={0.68p*nu} ps={9.36u*nu} pd={4.68u*nu}  $ 4u a unit: a unit gate down in 0.3 ns
xmpd m x VSS VSS sg13_hv_nmos w={2u*nu} l=0.45u ng=1 as={0.68p*nu} ad={0.68p*nu} ps={4.68u*nu} pd={4.68u*nu}  $ 2u a unit: G falls in about 0.4 ns
xmcs2 G VDD m VSS sg13_hv_nmos w={1u*nu} l=0.45u ng=1 as={0.34p*nu} ad={0.34p*nu} ps={2.68u*nu} pd={2.68u*nu}  $ VDD-gated: off state without VDRV
xmpd2 m inb VSS VSS sg13_hv_nmos w={1u*nu} l=0.45u ng=1 as={0.34p*nu} ad={0.34p*nu} ps={2.68u*nu} pd={2.68u*nu}
.ends drv_rsbd_n
