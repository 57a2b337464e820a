* drv_rsbd_dec: the switch decode of every gate driver of the rational cell (lv, VDD level)
*
* Ports: PA SELA PB SELB IN INB VDD VSS
*   IN = (PA & SELA) | (PB & SELB), INB = not IN. PA, PB: the cell's class enables of the switch's
*   class (clkgen); SELA, SELB: the switch's selects (skip_ctrl), static while it runs.
* An AOI22 gives INB, one inverter IN: 10 devices, about 40 ps. Each driver (drv_rsbd_n,
* drv_rsbd_ng, drv_rsbd_p) holds one, so a switch costs its driver and nothing more.
* Current: none static; about 10 fF switched a toggle.

* ==== decode and input: in = (PA & SELA) | (PB & SELB), inb = not in (AOI22 and one inverter, lv)
.subckt drv_rsbd_dec PA SELA PB SELB IN INB VDD VSS
xn1 INB PA n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ AOI22: series pairs 1u; INB drives one LS pull-down and the VDD-gated keepers
xn2 n1 SELA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 INB PB n2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn4 n2 SELB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 p1 PA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series PMOS 2u: rise about as fast as the fall
xp2 p1 SELA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp3 INB PB p1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp4 INB SELB p1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin IN INB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ IN drives one LS pull-down (6 um of hv gate, about 10 fF)
xip IN INB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends drv_rsbd_dec
