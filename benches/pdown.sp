* pdown: precharge current at VIN {vin} into VOUT held at 1.0 V; discharge (DIS1, DIS2) with R34 = 1; off current
* PRE is high from 0.1 to 0.6 us with FIRE low over 0.3 to 0.35 us, then DIS1 and DIS2 run
* 0.1 us each as the sequencer drives them, and the off current is taken over 0.9 to 1.0 us.
* Cell 1a holds 2.2 V and cell 3a -0.6 V, as 3:4 leaves it.
.param vin = 1.7
vdd VDD 0 {vdd}
vvin VIN 0 {vin}
vvout VOUT 0 1.0
vpre PRE 0 pwl(0 0 100n 0 100.1n {vdd} 600n {vdd} 600.1n 0)
vfire FIRE 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0 350n 0 350.1n {vdd} 600n {vdd} 600.1n 0)
vdis1 DIS1 0 pwl(0 0 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0)
vdis2 DIS2 0 pwl(0 0 700n 0 700.1n {vdd} 800n {vdd} 800.1n 0)
vr34 R34 0 {vdd}
xdut DIS1 DIS2 R34 R34 PRE FIRE VDD VIN VOUT 0 T1A B1A T2A B2A T3A B3A T1B B1B T2B B2B T3B B3B pdown

* cell 1a, plate parasitics estimated
c1a T1A B1A 100p
ct1a T1A 0 0.5p
cb1a B1A 0 0.5p

* plain 100 pF nodes
cb2a B2A 0 100p
ct2a T2A 0 100p

* cell 3a
c3a T3A B3A 100p
ct3a T3A 0 0.5p
cb3a B3A 0 0.5p

* other plates
ct1b T1B 0 1p
cb1b B1B 0 1p
ct2b T2B 0 1p
cb2b B2B 0 1p
ct3b T3B 0 1p
cb3b B3B 0 1p
.ic v(T1A)=2.8 v(B1A)=0.6 v(B2A)=2.2 v(T2A)=2.2 v(T3A)=0.5 v(B3A)=1.1
.control
save i(vvout) i(vvin) i(vdd) v(T1A) v(B1A) v(B2A) v(T2A) v(T3A) v(B3A)
tran 0.1n 1u 0 0.5n
let ipre = -1
let ist = -1
let ion = -1
let td1 = -1
let td2a = -1
let td2b = -1
meas tran ipre avg i(vvout) from=500n to=600n
meas tran ist when i(vvout)=5m rise=1 from=100n
meas tran ion when i(vvout)=5m rise=1 from=350n
meas tran td1 when v(B2A)=0.1 fall=1 from=600n
meas tran td2a when v(T1A)=0.1 fall=1 from=700n
meas tran td2b when v(T2A)=0.1 fall=1 from=700n
if (ipre lt 0) or (ist lt 0) or (ion lt 0) or (td1 lt 0) or (td2a lt 0) or (td2b lt 0)
  echo "pdown: a measure failed (precharge never reached 5 mA or a node never fell below 0.1 V)"
  quit 1
end

* a node grounded in step 1 stays grounded in step 2
meas tran b1a_end find v(B1A) at=795n
meas tran t3a_end find v(T3A) at=795n
meas tran b3a_end find v(B3A) at=795n
meas tran t1a_end find v(T1A) at=795n
let vmin = 10
foreach node T1A B1A T3A B3A B2A T2A
  let vm = 10
  meas tran vm min v($node) from=600n to=1000n
  let vmin = min(vmin, vm)
end
meas tran ioffin avg i(vvin) from=900n to=1000n
meas tran ioffdd avg i(vdd) from=900n to=1000n
let i_pre_ma = ipre*1e3
let t_start_ns = (ist - 100.05n)*1e9
let t_on_ns = (ion - 350.05n)*1e9
let t_dis1_ns = (td1 - 600.05n)*1e9
let t_dis2_ns = (max(td2a, td2b) - 700.05n)*1e9
let t_dis_ns = max(t_dis1_ns, t_dis2_ns)
let vnode_min_v = vmin
let i_off_vin_ua = -ioffin*1e6
let i_off_vdd_ua = -ioffdd*1e6
let i_off_ua = i_off_vin_ua + i_off_vdd_ua
let v_end_max_v = max(max(abs(b1a_end), abs(t3a_end)), max(abs(b3a_end), abs(t1a_end)))
echo "i_pre_ma = $&i_pre_ma"
echo "t_start_ns = $&t_start_ns"
echo "t_on_ns = $&t_on_ns"
echo "t_dis_ns = $&t_dis_ns"
echo "t_dis1_ns = $&t_dis1_ns"
echo "t_dis2_ns = $&t_dis2_ns"
echo "v_end_max_v = $&v_end_max_v"
echo "vnode_min_v = $&vnode_min_v"
echo "i_off_ua = $&i_off_ua"
echo "i_off_vin_ua = $&i_off_vin_ua"
echo "i_off_vdd_ua = $&i_off_vdd_ua"
.endc
.end
