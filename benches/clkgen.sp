clkgen: toggles, non-overlap, class steps, reset to INIT = 0 and INIT = 1 (outputs 10 fF each)

* Reset with INIT = 0 until 20 ns, TOG at 40, 60 and 80 ns, reset with INIT = 1 at 100 ns,
* release at 110 ns, TOG at 130 ns. Edges are read at VDD/2. The deck prints nothing when
* reset or a toggle leaves the wrong phase.
.param tr=50p
vdd vdd 0 {vdd}
vss vss 0 0
vtog togs 0 pwl(0 0 40n 0 {40n+tr} {vdd} 48n {vdd} {48n+tr} 0 60n 0 {60n+tr} {vdd} 68n {vdd} {68n+tr} 0
+ 80n 0 {80n+tr} {vdd} 88n {vdd} {88n+tr} 0 130n 0 {130n+tr} {vdd} 138n {vdd} {138n+tr} 0)
vrst rst_b 0 pwl(0 0 20n 0 {20n+tr} {vdd} 100n {vdd} {100n+tr} 0 110n 0 {110n+tr} {vdd})
vinit init 0 pwl(0 0 95n 0 {95n+tr} {vdd})
xdut togs rst_b init vdd vss pa1 pa2 pa3 pb1 pb2 pb3 clkgen

* each enable drives about 7 decode gates and wire (estimate)
cpa1 pa1 0 10f
cpa2 pa2 0 10f
cpa3 pa3 0 10f
cpb1 pb1 0 10f
cpb2 pb2 0 10f
cpb3 pb3 0 10f
.save v(vdd) v(togs) v(pa1) v(pa2) v(pa3) v(pb1) v(pb2) v(pb3) i(vdd)
.tran 2p 150n
.control
run
let vsup = mean(v(vdd))
let vh = vsup/2
let ok = 1

* reset levels
meas tran r1 find v(pa1) at=15n
meas tran r2 find v(pa2) at=15n
meas tran r3 find v(pa3) at=15n
meas tran r4 find v(pb1) at=15n
meas tran r5 find v(pb2) at=15n
meas tran r6 find v(pb3) at=15n
let ok = ok and (r1 lt 0.1*vsup) and (r2 lt 0.1*vsup) and (r3 lt 0.1*vsup) and (r4 lt 0.1*vsup) and (r5 lt 0.1*vsup) and (r6 lt 0.1*vsup)
meas tran r1 find v(pa1) at=105n
meas tran r2 find v(pa2) at=105n
meas tran r3 find v(pa3) at=105n
meas tran r4 find v(pb1) at=105n
meas tran r5 find v(pb2) at=105n
meas tran r6 find v(pb3) at=105n
let ok = ok and (r1 lt 0.1*vsup) and (r2 lt 0.1*vsup) and (r3 lt 0.1*vsup) and (r4 lt 0.1*vsup) and (r5 lt 0.1*vsup) and (r6 lt 0.1*vsup)

* phase after release and after each toggle
foreach tm 35n 75n 145n
  meas tran r1 find v(pa1) at=$tm
  meas tran r2 find v(pa2) at=$tm
  meas tran r3 find v(pa3) at=$tm
  meas tran r4 find v(pb1) at=$tm
  meas tran r5 find v(pb2) at=$tm
  meas tran r6 find v(pb3) at=$tm
  let ok = ok and (r1 gt 0.9*vsup) and (r2 gt 0.9*vsup) and (r3 gt 0.9*vsup) and (r4 lt 0.1*vsup) and (r5 lt 0.1*vsup) and (r6 lt 0.1*vsup)
end
foreach tm 55n 95n 125n
  meas tran r1 find v(pa1) at=$tm
  meas tran r2 find v(pa2) at=$tm
  meas tran r3 find v(pa3) at=$tm
  meas tran r4 find v(pb1) at=$tm
  meas tran r5 find v(pb2) at=$tm
  meas tran r6 find v(pb3) at=$tm
  let ok = ok and (r1 lt 0.1*vsup) and (r2 lt 0.1*vsup) and (r3 lt 0.1*vsup) and (r4 gt 0.9*vsup) and (r5 gt 0.9*vsup) and (r6 gt 0.9*vsup)
end
let ok_reset = ok
if ok_reset eq 0
  echo "clkgen bench: a level after reset or a toggle is wrong"
  quit 1
end

* class steps at each phase start
let step_min = 1
foreach ts 20n 60n 130n
  let f1 = -1
  let f2 = -1
  let f3 = -1
  meas tran f1 when v(pa1)=$&vh rise=1 td=$ts
  meas tran f2 when v(pa2)=$&vh rise=1 td=$ts
  meas tran f3 when v(pa3)=$&vh rise=1 td=$ts
  if (f1 lt 0) or (f2 lt 0) or (f3 lt 0)
    echo "clkgen bench: a phase-A rise is missing"
    quit 1
  end
  let step_min = min(step_min, f2 - max(f1, f3))
end
foreach ts 40n 80n 110n
  let f1 = -1
  let f2 = -1
  let f3 = -1
  meas tran f1 when v(pb1)=$&vh rise=1 td=$ts
  meas tran f2 when v(pb2)=$&vh rise=1 td=$ts
  meas tran f3 when v(pb3)=$&vh rise=1 td=$ts
  if (f1 lt 0) or (f2 lt 0) or (f3 lt 0)
    echo "clkgen bench: a phase-B rise is missing"
    quit 1
  end
  let step_min = min(step_min, f2 - max(f1, f3))
end

* toggles
let edge_max = 0
let gap_min = 1
let spread_max = 0
let on_max = 0
foreach ts 40n 80n
  let g1 = -1
  let g2 = -1
  let g3 = -1
  let n1 = -1
  meas tran g1 when v(pa1)=$&vh fall=1 td=$ts
  meas tran g2 when v(pa2)=$&vh fall=1 td=$ts
  meas tran g3 when v(pa3)=$&vh fall=1 td=$ts
  meas tran n1 when v(pb1)=$&vh rise=1 td=$ts
  if (g1 lt 0) or (g2 lt 0) or (g3 lt 0) or (n1 lt 0)
    echo "clkgen bench: an edge of an A -> B toggle is missing"
    quit 1
  end
  let t0 = $ts + 25p
  let first = min(g1, min(g2, g3))
  let last = max(g1, max(g2, g3))
  let edge_max = max(edge_max, first - t0)
  let gap_min = min(gap_min, n1 - last)
  let spread_max = max(spread_max, last - first)
  let on_max = max(on_max, n1 - t0)
end
foreach ts 60n 130n
  let g1 = -1
  let g2 = -1
  let g3 = -1
  let n1 = -1
  meas tran g1 when v(pb1)=$&vh fall=1 td=$ts
  meas tran g2 when v(pb2)=$&vh fall=1 td=$ts
  meas tran g3 when v(pb3)=$&vh fall=1 td=$ts
  meas tran n1 when v(pa1)=$&vh rise=1 td=$ts
  if (g1 lt 0) or (g2 lt 0) or (g3 lt 0) or (n1 lt 0)
    echo "clkgen bench: an edge of a B -> A toggle is missing"
    quit 1
  end
  let t0 = $ts + 25p
  let first = min(g1, min(g2, g3))
  let last = max(g1, max(g2, g3))
  let edge_max = max(edge_max, first - t0)
  let gap_min = min(gap_min, n1 - last)
  let spread_max = max(spread_max, last - first)
  let on_max = max(on_max, n1 - t0)
end
meas tran q integ i(vdd) from=39n to=99n
let qi = 0
meas tran qi integ i(vdd) from=142n to=150n
let t_tog_edge_ns = edge_max*1e9
let t_nonoverlap_min_ns = gap_min*1e9
let t_class_step_min_ns = step_min*1e9
let t_fall_spread_ns = spread_max*1e9
let t_first_on_ns = on_max*1e9
let e_toggle_pj = -q*vsup/3*1e12
let i_idle_vdd_ua = -qi/8e-9*1e6
echo "t_tog_edge_ns = $&t_tog_edge_ns"
echo "t_nonoverlap_min_ns = $&t_nonoverlap_min_ns"
echo "t_class_step_min_ns = $&t_class_step_min_ns"
echo "t_fall_spread_ns = $&t_fall_spread_ns"
echo "t_first_on_ns = $&t_first_on_ns"
echo "e_toggle_pj = $&e_toggle_pj"
echo "i_idle_vdd_ua = $&i_idle_vdd_ua"
echo "ok_reset = $&ok_reset"
.endc
.end
