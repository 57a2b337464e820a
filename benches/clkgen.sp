clkgen: toggles, non-overlap, class steps, reset to INIT = 0 and INIT = 1 (outputs 10 fF each)
* 0-20 ns reset with INIT = 0; release at 20 ns (phase A comes up); TOG rises at 40, 60, 80 ns
* (A->B, B->A, A->B); 100 ns reset with INIT = 1; release at 110 ns (phase B); TOG at 130 ns (B->A).
* Edges are read at VDD/2.
*   t_tog_edge_ns        TOG rise to the first output edge (the old phase's fall), worst of 4 toggles
*   t_nonoverlap_min_ns  last fall of the old phase to the first rise of the new one, least of 4
*   t_class_step_min_ns  the bottom-plate classes (1 and 3, together) to class 2 (the top-plate
*                        switches): class 2's rise less the later of classes 1 and 3, least of the
*                        6 phase starts (clkgen's order since the third cut: bottom plate first)
*   t_fall_spread_ns     spread of the three falls of a phase, worst
*   t_first_on_ns        TOG rise to the new phase's class-1 rise, worst (loop latency to the drivers)
*   e_toggle_pj          energy from VDD a toggle, mean of the toggles at 40, 60 and 80 ns
*   i_idle_vdd_ua        mean VDD current with TOG low and no reset edge, 142..150 ns
*   ok_reset             1 when reset holds all six low and releases into INIT's phase; the deck
*                        fails (prints nothing) otherwise, or when a toggle lands in the wrong phase
.param tr=50p
vdd vdd 0 {vdd}
vss vss 0 0
vtog togs 0 pwl(0 0 40n 0 {40n+tr} {vdd} 48n {vdd} {48n+tr} 0 60n 0 {60n+tr} {vdd} 68n {vdd} {68n+tr} 0
+ 80n 0 {80n+tr} {vdd} 88n {vdd} {88n+tr} 0 130n 0 {130n+tr} {vdd} 138n {vdd} {138n+tr} 0)
vrst rst_b 0 pwl(0 0 20n 0 {20n+tr} {vdd} 100n {vdd} {100n+tr} 0 110n 0 {110n+tr} {vdd})
vinit init 0 pwl(0 0 95n 0 {95n+tr} {vdd})
xdut togs rst_b init vdd vss pa1 pa2 pa3 pb1 pb2 pb3 clkgen
* estimate: each enable drives about 7 lv gates of the cell's AND-OR decode and its wire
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
* --- reset levels: all low in reset; INIT's phase high after release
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
* after release with INIT = 0 (35 ns) phase A, with INIT = 1 (125 ns) phase B; after each toggle
* (55, 75, 95, 145 ns) the other phase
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
* --- class steps at each phase start: A at 20, 60, 130 ns; B at 40, 80, 110 ns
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
* --- toggles: A -> B at 40 and 80 ns, B -> A at 60 and 130 ns (TOG crosses VDD/2 25 ps after start)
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
