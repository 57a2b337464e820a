avfi_cell: one rational cell through its clkgen, VDRV from the pump loaded as by six cells (pos 0: 2:1 at VIN 2.6 V)

* One cell and its clkgen, TOG every 20 ns from 20 to 140 ns, idle after. VDRV comes from a
* vdrv_pump loaded by five more copies of the cell's VDRV current. A replica of TP_P's driver
* on its own VIN source gives TP_P's drive energy. pos 0 is 2:1, 1 is 4:3 position 1 and 2 is
* 3:4 position 1. Figures come from benches/avfi_cell_post.py over 80 to 160 ns.
.param pos=0 vin={pos == 0 ? 2.6 : (pos == 1 ? 1.7 : 1.0)}
.param u={pos == 1 ? vin/4 : vin/3}
.param bn_a={pos == 0 ? 0 : (pos == 1 ? u : 2*u)}
.param bn_b={pos == 0 ? 1.2 : (pos == 1 ? 2*u : u)}
.csparam pos={pos}
.csparam vin={vin}
.param s_a_tpp={pos == 2 ? 0 : vdd}
.param s_a_bo={pos == 2 ? 0 : vdd}
.param s_a_tpn={pos == 2 ? vdd : 0}
.param s_a_bg={pos == 2 ? vdd : 0}
.param s_b_bg={pos == 0 ? vdd : 0}
.param s_b_bl={pos == 0 ? 0 : vdd}

vvin vin 0 {vin}
vvout vout 0 1.1
vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vvddp vddp 0 {vdd}
vvinr vinr 0 {vin}

* pump, loaded as by six cells
vclk clk 0 pulse(0 {vdd} 14n 50p 50p 9.95n 20n)
xpump vddp 0 clk vddp vdrv rdy vdrv_pump
vmdrv vdrv vdrvc 0
fsix vdrv 0 vmdrv 5

* clkgen, reset released at 2 ns
vrst rstb 0 pwl(0 0 2n 0 2.05n {vdd})
vtog tog 0 pwl(0 0 20n 0 20.05n {vdd} 23.05n {vdd} 23.10n 0 40n 0 40.05n {vdd} 43.05n {vdd} 43.10n 0 60n 0 60.05n {vdd} 63.05n {vdd} 63.10n 0 80n 0 80.05n {vdd} 83.05n {vdd} 83.10n 0 100n 0 100.05n {vdd} 103.05n {vdd} 103.10n 0 120n 0 120.05n {vdd} 123.05n {vdd} 123.10n 0 140n 0 140.05n {vdd} 143.05n {vdd} 143.10n 0)
xclk tog rstb 0 vddc 0 pa1 pa2 pa3 pb1 pb2 pb3 clkgen

* BNEXT: in 2:1 a 10 ohm source swinging as a neighbour in the other phase. In 4:3 and 3:4 the
* next cell's bottom plate, floating under its capacitor while this cell's phase B runs.
.param kn={pos == 0 ? 0 : 1} kp={pos == 1 ? 1 : 0} kq={pos == 2 ? 1 : 0}
vbn bnsrc 0 pulse({bn_a} {pos == 0 ? bn_b : bn_a} 20.2n 0.1n 0.1n 19.9n 40n)
bbn bnext bnsrc i=(v(bnext)-v(bnsrc))*0.1*(1 - kn*min(max(v(pb1)/vdd, 0), 1))
vvinn vinn 0 {vin}
vvoutn voutn 0 1.1
cnext tn bnext 100p

* next cell's plate parasitics
cbnp bnext 0 1p
ctnp tn 0 1p

* next cell's phase-b top switch, gate following this cell's to
bgn gn2 0 v=kq*(v(xcell.g_to)-v(vout)+v(vinn))
bgp gp2 0 v=v(vinn)*(1 - kp*min(max((v(xcell.g_to)-v(vout))/2, 0), 1))
xnb tn gn2 vinn 0 sg13_hv_nmos w=140u l=0.45u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u
xpb tn gp2 vinn vinn sg13_hv_pmos w=360u l=0.4u ng=36 as=64.6p ad=61.2p ps=392.9u pd=372.2u
bna tn voutn i=(v(tn)-v(voutn))*0.05*kn*min(max((kp*(v(vin)-v(xcell.g_tpp)) + kq*(v(xcell.g_tpn)-v(vin))-0.5)/1.5, 0), 1)
vsa_tpp sa_tpp 0 {s_a_tpp}
vsa_tpn sa_tpn 0 {s_a_tpn}
vsa_bo sa_bo 0 {s_a_bo}
vsa_bg sa_bg 0 {s_a_bg}
vsb_to sb_to 0 {vdd}
vsb_bg sb_bg 0 {s_b_bg}
vsb_bl sb_bl 0 {s_b_bl}

* device under test
xcell vin vout vdd vdrvc 0 t b bnext pa1 pa2 pa3 pb1 pb2 pb3
+ sa_tpp sa_tpn 0 0 sa_bo sa_bg 0
+ 0 0 sb_to 0 0 sb_bg sb_bl
+ avfi_cell

* replica of tp_p's drive
vvddr vddr 0 {vdd}
vvdrvr vdrvr 0 {2*vdd-0.1}
xrep pa2 sa_tpp pb2 0 vddr vdrvr 0 vinr trep grep drv_rsbd_p
xrepsw vinr grep vinr vinr sg13_hv_pmos w=360u l=0.4u ng=36 as=64.6p ad=61.2p ps=392.9u pd=372.2u
crepw grep 0 50f

.option rshunt=1e12
.ic v(t)={pos == 0 ? vin : 1.1} v(b)={pos == 0 ? 1.1 : 0} v(vdrv)={2*vdd-0.1} v(tn)=1.1 v(bnext)={bn_a}

.control
set num_threads=1
tran 20p 260n 0 0.1n
write avfi_cell.raw
.endc
.end
