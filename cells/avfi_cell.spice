* avfi_cell: AVFI rational cell with its seven switches and drivers
.subckt avfi_cell VIN VOUT VDD VDRV VSS T B BNEXT PA1 PA2 PA3 PB1 PB2 PB3
+ SELA_TPP SELA_TPN SELA_TO SELA_BI SELA_BO SELA_BG SELA_BL
+ SELB_TPP SELB_TPN SELB_TO SELB_BI SELB_BO SELB_BG SELB_BL

* drivers, each decoding its own enable
xdrv_tpp PA2 SELA_TPP PB2 SELB_TPP VDD VDRV VSS VIN T g_tpp drv_rsbd_p
xdrv_tpn PA2 SELA_TPN PB2 SELB_TPN VDD VDRV VSS T VIN g_tpn drv_rsbd_n nu=2.8 kb=2.4
xdrv_to  PA2 SELA_TO  PB2 SELB_TO  VDD VDRV VSS T VOUT g_to drv_rsbd_n nu=2.0 kb=2.0
xdrv_bi  PA3 SELA_BI  PB3 SELB_BI  VDD VDRV VSS B VIN g_bi drv_rsbd_n nu=2.8 kb=2.4
xdrv_bo  PA3 SELA_BO  PB3 SELB_BO  VDD VDRV VSS B VOUT g_bo drv_rsbd_n nu=2.4 kb=2.0
xdrv_bg  PA1 SELA_BG  PB1 SELB_BG  VDD VDRV VSS B VSS g_bg drv_rsbd_ng nu=2.8
xdrv_bl  PA3 SELA_BL  PB3 SELB_BL  VDD VDRV VSS B BNEXT g_bl drv_rsbd_n nu=2.4 kb=2.0

* switches, 10 um fingers
* tp_p's n-well is on VIN. In 3:4 T rises up to 0.26 V above VIN while tp_p is off,
* well short of the junction turning on.
xtp_p T g_tpp VIN VIN sg13_hv_pmos w=360u l=0.4u ng=36 as=64.6p ad=61.2p ps=392.9u pd=372.2u  $ 29 ohm at VIN 1.7 V, ss_cold (4:3)
xtp_n T g_tpn VIN VSS sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u  $ 3:4 only, about 17 ohm
xto T g_to VOUT VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=20.4p ad=17.0p ps=124.1u pd=103.4u  $ narrower than bo: less dip on b entering phase b
xbi B g_bi VIN VSS sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u  $ as tp_n, 3:4 position 3 only
xbo B g_bo VOUT VSS sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u  $ 34 ohm at ss_cold
xbg B g_bg VSS VSS sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u  $ about half of to's r_on: b dips a quarter of the excess
xbl B g_bl BNEXT VSS sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u  $ cascade link, as bo

* flying capacitor, 4 x 4 units
xcf1 T B cap_cmim w=64.5u l=64.5u
xcf2 T B cap_cmim w=64.5u l=64.5u
xcf3 T B cap_cmim w=64.5u l=64.5u
xcf4 T B cap_cmim w=64.5u l=64.5u
xcf5 T B cap_cmim w=64.5u l=64.5u
xcf6 T B cap_cmim w=64.5u l=64.5u
xcf7 T B cap_cmim w=64.5u l=64.5u
xcf8 T B cap_cmim w=64.5u l=64.5u
xcf9 T B cap_cmim w=64.5u l=64.5u
xcf10 T B cap_cmim w=64.5u l=64.5u
xcf11 T B cap_cmim w=64.5u l=64.5u
xcf12 T B cap_cmim w=64.5u l=64.5u
xcf13 T B cap_cmim w=64.5u l=64.5u
xcf14 T B cap_cmim w=64.5u l=64.5u
xcf15 T B cap_cmim w=64.5u l=64.5u
xcf16 T B cap_cmim w=64.5u l=64.5u

.ends avfi_cell
