* powerdown: current from VIN and the rail with EN low, VIN 3.3 V (2:1 selected), after the discharge
* Steady state by .ic at 2:1; EN falls at 0.1 us: the stage parks, the flying capacitors are
* discharged (B before T) in 0.2 us and released. The figure is the mean of the VIN and VDD
* currents from 0.5 to 0.7 us, from a transient (design review DR-8; signoff notes: no .op).
* The in-band divider's current comes from the bench reference and is not counted.
.param rsel = 0
.param vin = 3.3
.param iload = 0
.include macro.inc
.include steady.inc
vinsrc VIN 0 {vin}
* EN low through the first strobe (the logic takes its reset from EN at a CLK edge), high, low at 0.1 us
ven EN 0 pwl(0 0 15n 0 15.1n {vdd} 0.1u {vdd} 0.1001u 0)
.control
save v(VOUT) i(vinsrc) i(vdd) v(xdut.t1a) v(xdut.b1a)
tran 0.1n 0.7u 0 0.5n
let i_tot = -i(vinsrc) - i(vdd)
meas tran i_pd avg i_tot from=0.5u to=0.7u
meas tran i_vin avg i(vinsrc) from=0.5u to=0.7u
let i_pd_ua = i_pd*1e6
let i_vin_ua = -i_vin*1e6
echo "i_pd_ua = $&i_pd_ua"
echo "i_vin_ua = $&i_vin_ua"
.endc
.end
