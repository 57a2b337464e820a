comparator_inband: the in-band (PGOOD) comparator with its reference divider in place

* VOUT is a 1.01 to 1.13 V triangle of 310 ns, strobed at 50 MHz for 2 us, so strobes fall at
* many distances from the threshold. A wrong decision is one that disagrees with VOUT against
* the tap's mean by more than 5 mV.
.param vref=1.09
vdd vdd 0 {vdd}
vrefsrc vref 0 {vref}
vclk clk 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vinp inp 0 pwl(0 1.07 77.5n 1.13 232.5n 1.01 387.5n 1.13 542.5n 1.01 697.5n 1.13 852.5n 1.01
+ 1007.5n 1.13 1162.5n 1.01 1317.5n 1.13 1472.5n 1.01 1627.5n 1.13 1782.5n 1.01 1937.5n 1.13
+ 2092.5n 1.01)
xdiv vref 0 vref_lo vref_g vref_div
xdut inp vref_lo clk vdd 0 below below_p comparator
cfire below 0 10f  $ estimate: the logic input
cfirep below_p 0 10f
.save v(inp) v(vref_lo) v(below) v(clk)
.csparam p_vdd = {vdd}
.tran 0.1n 2.05u
.control
run
meas tran thr avg v(vref_lo) from=50n to=2.05u
meas tran tmax max v(vref_lo) from=50n to=2.05u
meas tran tmin min v(vref_lo) from=50n to=2.05u
let kick_mv = 1000*(tmax - thr)
if thr - tmin > tmax - thr
  let kick_mv = 1000*(thr - tmin)
end
let half = p_vdd/2
let wrong = 0
let n = 0
let k = 3
while k < 100
  let ts = 10e-9 + k*20e-9
  let tf = ts + 5e-9
  meas tran vi find v(inp) at=$&ts
  meas tran fb find v(below) at=$&tf
  let d = vi - thr
  if abs(d) > 5e-3
    let n = n + 1
    let want = d lt 0
    let got = fb gt half
    if want ne got
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end
echo "kick_mv = $&kick_mv"
echo "wrong_decisions = $&wrong"
echo "strobes = $&n"
.endc
.end
