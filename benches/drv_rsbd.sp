drv_rsbd: the switch drivers on their switches, IN 25 MHz, VDRV at the pump's lowest level under a six-cell burst

* Each copy has its own supplies, so each driver's energy is its own. PA pulses 20 ns of 40 ns,
* SELA = VDD. VDRV ramps from 0 to 2 VDD - dvl, the lowest the cell bench sees under a six-cell
* firing. Figures come from benches/drv_rsbd_post.py over cycles 2 and 3.
.param dvl={vdd < 1.1 ? 0.25 : (vdd < 1.25 ? 0.33 : 0.41)} vinp=2.6
.model swaux sw vt=0.5 vh=0.1 ron=20 roff=1e10
vpa pa 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0
+ 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0)
vpa7 pa7 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
vsel sel 0 {vdd}
vrail rail 0 1.1

* copy 1, n: bo and bl on 120 um, 10 mA
vdd1 vdd1 0 {vdd}
vdrv1 vdrv1 0 pwl(0 0 2n 0 7n {2*vdd-dvl})
xd1 pa sel 0 0 vdd1 vdrv1 0 sa1 sb1 g1 drv_rsbd_n nu=2.4 kb=2.0
xsw1 sa1 g1 sb1 0 sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u
cgw1 g1 0 20f
cpl1 sa1 0 100p
crl1 sb1 0 1n
rrl1 sb1 rail 5
iload1 0 sa1 pwl(0 0 55n 0 55.5n 10m 67.5n 10m 68n 0)

* copy 2, nvin: tp_n and bi on 140 um, SB at 1.8 V
vdd2 vdd2 0 {vdd}
vdrv2 vdrv2 0 pwl(0 0 2n 0 7n {2*vdd-dvl})
vrail2 rail2 0 1.8
xd2 pa sel 0 0 vdd2 vdrv2 0 sa2 sb2 g2 drv_rsbd_n nu=2.8 kb=2.4
xsw2 sa2 g2 sb2 0 sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u
cgw2 g2 0 20f
cpl2 sa2 0 100p
crl2 sb2 0 1n
rrl2 sb2 rail2 5

* copy 3, to on 100 um, SB at VOUT, 10 mA
vdd3 vdd3 0 {vdd}
vdrv3 vdrv3 0 pwl(0 0 2n 0 7n {2*vdd-dvl})
xd3 pa sel 0 0 vdd3 vdrv3 0 sa3 sb3 g3 drv_rsbd_n nu=2.0 kb=2.0
xsw3 sa3 g3 sb3 0 sg13_hv_nmos w=100u l=0.45u ng=10 as=20.4p ad=17.0p ps=124.1u pd=103.4u
cgw3 g3 0 20f
cpl3 sa3 0 100p
crl3 sb3 0 1n
rrl3 sb3 rail 5
iload3 0 sa3 pwl(0 0 55n 0 55.5n 10m 67.5n 10m 68n 0)

* copy 4, ng: bg on 140 um
vdd4 vdd4 0 {vdd}
vdrv4 vdrv4 0 pwl(0 0 2n 0 7n {2*vdd-dvl})
xd4 pa sel 0 0 vdd4 vdrv4 0 sa4 0 g4 drv_rsbd_ng nu=2.8
xsw4 sa4 g4 0 0 sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u
cgw4 g4 0 20f
cpl4 sa4 0 100p

* copy 5, p on 360 um at vinp
vdd5 vdd5 0 {vdd}
vdrv5 vdrv5 0 pwl(0 0 2n 0 7n {2*vdd-dvl})
vsup5 vsup5 0 {vinp}
vsw5 vsw5 0 {vinp}
xd5 pa sel 0 0 vdd5 vdrv5 0 vsup5 t5 g5 drv_rsbd_p
xsw5 t5 g5 vsw5 vsw5 sg13_hv_pmos w=360u l=0.4u ng=36 as=64.6p ad=61.2p ps=392.9u pd=372.2u
cgw5 g5 0 50f
cpl5 t5 0 100p

* copy 6, p at 1.7 V, 10 mA
vdd6 vdd6 0 {vdd}
vdrv6 vdrv6 0 pwl(0 0 2n 0 7n {2*vdd-dvl})
vsup6 vsup6 0 1.7
xd6 pa sel 0 0 vdd6 vdrv6 0 vsup6 t6 g6 drv_rsbd_p
xsw6 t6 g6 vsup6 vsup6 sg13_hv_pmos w=360u l=0.4u ng=36 as=64.6p ad=61.2p ps=392.9u pd=372.2u
cgw6 g6 0 50f
cpl6 t6 0 100p
iload6 t6 0 pwl(0 0 55n 0 55.5n 10m 67.5n 10m 68n 0)

* copy 7, dis: VDRV removed, G must stay at VSS
vdd7 vdd7 0 {vdd}
vdrv7 vdrv7 0 pwl(0 0 2n 0 7n {2*vdd-dvl} 130n {2*vdd-dvl} 180n 0)
xd7 pa7 sel 0 0 vdd7 vdrv7 0 sa7 sb7 g7 drv_rsbd_n nu=2.4 kb=2.0
xsw7 sa7 g7 sb7 0 sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u
cgw7 g7 0 20f
cpl7 sa7 0 100p
crl7 sb7 0 1n
vctl7a ctl7a 0 pwl(0 1 200n 1 200.1n 0)
vctl7b ctl7b 0 pwl(0 0 200n 0 200.1n 1 260n 1 260.1n 0)
sfeed7 sb7 rail ctl7a 0 swaux
sdisa7 sa7 0 ctl7b 0 swaux
sdisb7 sb7 0 ctl7b 0 swaux

* copy 8, lift: plate lifted to 1.4 V before turn-on
vdd8 vdd8 0 {vdd}
vdrv8 vdrv8 0 pwl(0 0 2n 0 7n {2*vdd-dvl})
xd8 pa sel 0 0 vdd8 vdrv8 0 sa8 sb8 g8 drv_rsbd_n nu=2.4 kb=2.0
xsw8 sa8 g8 sb8 0 sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u
cgw8 g8 0 20f
cpl8 sa8 0 100p
crl8 sb8 0 1n
rrl8 sb8 rail 5
vctl8 ctl8 0 pulse(0 1 31n 0.1n 0.1n 18.3n 40n)
vaux8 aux8 0 pulse(0 1.4 41n 0.5n 0.5n 8.5n 40n)
saux8 sa8 aux8 ctl8 0 swaux

.option rshunt=1e12
.ic v(t5)={vinp} v(t6)=1.7 v(sa1)=1.1 v(sb1)=1.1 v(sa2)=1.8 v(sb2)=1.8 v(sa3)=1.1 v(sb3)=1.1
.ic v(sa4)=0 v(sa7)=1.1 v(sb7)=1.1 v(sa8)=1.4 v(sb8)=1.1

.control
set num_threads=1
tran 20p 300n
write drv_rsbd.raw
.endc
.end
