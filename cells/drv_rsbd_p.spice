* drv_rsbd_p: TP_P's driver, G at VIN (off) or VSS (on)
.subckt drv_rsbd_p PA SELA PB SELB VDD VDRV VSS SA SB G
xdec PA SELA PB SELB in inb VDD VSS drv_rsbd_dec

* stage 1, VDD to VDRV
xl1n1 x1 in VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  $ 12u against the 2u loads at ss_cold
xl1n2 xb1 inb VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
xl1p1 x1 xb1 VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl1p2 xb1 x1 VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stage 2, VDRV to VIN
xl2n1 x2 xb1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small: xb1's fall kicks x2 little below VSS

* s = not xb1 drives xb2's pull-down, so turn-off does not wait for x1's slow rise
xsn s xb1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp s xb1 VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2n2 xb2 s VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  $ 6u: turn-off edge
xl2p1 x2 xb2 SA SA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 1.5u: x2 up in 0.3 ns at VIN 1.7 V
xl2p2 xb2 x2 SA SA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 1.5u: xl2n2 wins 2:1 at VIN 3.3 V

* park keeper. With VDRV absent it must beat xl2p2 fully on, or the latch can start with
* G at VSS and tp_p on.
xl2k xb2 inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4u: 2.5x what ss_cold needs at VIN 3.3 V

* output to tp_p's gate, about 0.62 pF
xgn G xb2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  $ 6u: turn-on in 0.5 ns at VIN 1.7 V, ss_cold
xgp G xb2 SA SA sg13_hv_pmos w=20u l=0.4u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u  $ 20u: turn-off in 0.3 ns, break before make
.ends drv_rsbd_p
