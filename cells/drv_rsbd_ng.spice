* drv_rsbd_ng: direct gate driver for BG, the sg13_hv_nmos switch B - VSS of the rational cell
*
* Ports: PA SELA PB SELB VDD VDRV VSS SA SB G (as drv_rsbd_n); SB = VSS; SA = B.
* Parameter: nu = switch width in 50 um units.
* BG's lower terminal is always VSS (B >= -0.3 V), so it needs no bootstrap: G = VSS or VDRV
* (Vgs = VDRV, 2.0..2.5 V, no body effect). 19 devices (10 of them the decode).
*   G = xb through two VDRV inverters (xo = not xb): G rises on xb's slow edge and falls on its
*   fast one (break before make); xok (gate inb, VDD level) holds G at VSS when VDRV is absent.
* Voltages: at most VDRV across any device.
* Figures: see drv_rsbd_n (bench drv_rsbd, copy ng).
* No wire estimates: the cell is drawn (layout/avfi_cell.py); the models configuration simulates it extracted.

* ==== drv_rsbd_ng: direct driver for BG (lower terminal always VSS): G = VSS or VDRV
.subckt drv_rsbd_ng PA SELA PB SELB VDD VDRV VSS SA SB G nu=1
xdec PA SELA PB SELB in inb VDD VSS drv_rsbd_dec
* level shifter VDD -> VDRV: x = not IN, xb = IN at VDRV level. Pull-downs see VDD on their gates
* (1.08 V at ss_cold): 12 um against 2 um cross-coupled loads (Vsg up to VDRV); x falls fast on turn-on,
* xb falls fast on turn-off, each rises on the other's fall (about 0.3 ns later)
xlsn1 x in VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  $ 12u: overpowers the 2u load at ss_cold by about 2:1
xlsn2 xb inb VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
xlsp1 x xb VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2u: the rising edge charges about 25 fF in ~0.2 ns
xlsp2 xb x VDRV VDRV sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn xo xb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ xo = not xb: rises on the shifter's fast edge at turn-off
xbp xo xb VDRV VDRV sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xop G xo VDRV VDRV sg13_hv_pmos w={4u*nu} l=0.4u ng=2 as={1.36p*nu} ad={0.68p*nu} ps={9.36u*nu} pd={4.68u*nu}  $ 4u a unit: a unit gate (0.09 pF) in ~0.15 ns at ss_cold
xon G xo VSS VSS sg13_hv_nmos w={2u*nu} l=0.45u ng=1 as={0.68p*nu} ad={0.68p*nu} ps={4.68u*nu} pd={4.68u*nu}  $ 2u a unit: the turn-off edge
xok G inb VSS VSS sg13_hv_nmos w={0.5u*nu} l=0.45u ng=1 as={0.17p*nu} ad={0.17p*nu} ps={1.68u*nu} pd={1.68u*nu}  $ VDD-gated: holds G at VSS with VDRV absent
.ends drv_rsbd_ng
