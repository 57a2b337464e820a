# Review table

One line for each finding of the design review of the plan (DR-1 to DR-12), for each case of the
second review of the plan (cases 1 to 3) and for each finding of the review of the first cut (RV-1
to RV-13): the test or bench figure that guards its fix, and its state now. States name the run that gave them (see "Runs" at the end); "not built yet" items are
rows of `signoff/pending`.

## Design review of the plan

| ID | guarded by | state now |
|---|---|---|
| DR-1 decision a period before its packet | `converter.t_strobe_gate_ns` (project row `strobe_to_gate`, <= 8 ns), regulation rows, `loadstep.vout_min_v` | strobe to last gate 3.8 to 5.3 ns at tt and ff_hot, 8.37 ns at ss_cold (2:1, VIN 2.5 V; limit 7.5 ns: missed at ss_cold) (run A, partial); 4.57 ns at 2:1, VIN 2.6 V, tt (run C) |
| DR-2 escalation pattern | `converter.ripple_mv` (locked `ripple_2to1`); skip_ctrl doubles k only on firings in a row | ripple 50 to 63 mV at 2:1, VIN 2.5 V, every corner; 163 mV at VIN 3.3 V, tt, where one firing toggled several cells (run A, partial); ripple_2to1 at 2.6 V not yet seen |
| DR-3 per-phase packets in 3:4 | `tests/test_avfi.py` per-phase charge of 3:4 (1/3 in A, 2/3 in B) against the hand-worked case; `regulation_3to4` at 1.7 V | per-phase test passes (pytest); VOUT mean 1.076 V at VIN 1.0 V, 1.104 V at 1.7 V (tt), 1.109 V at 1.7 V (ss_cold) (run A, partial); per-phase charges in the model's tests |
| DR-4 dead time at the gates | `converter.deadtime_min_ns` (project rows `deadtime_*`, >= 0.3 ns) | missed: 0.13 ns at 2:1, VIN 2.5 V, ff_hot; 0.00 at 4:3, VIN 1.7 V, tt (not yet examined); 0.33 to 1.12 ns at the other points seen (run A, partial) |
| DR-5 B pulled below ground | `converter.vnode_min_v` (project rows `vnode_min_*`, >= -0.3 V); BG 450 um against TO 120 um (3.75x in width, more in conductance at BG's lower source), BG in the first turn-on class | bottom plate first since the fourth session (clkgen: classes 1 and 3 together, class 2 one step later; the cell bench models the next cell's plate as a capacitor in 4:3 and 3:4): lowest plate -0.072 to -0.269 V at every converter point and corner, met (run N; run H -0.363 V at 4:3, 2.5 V and -0.425 V at 3:4, 1.7 V); T up to 0.25 V higher in 4:3 and 3:4 (cell bench) |
| DR-6 VDRV clamp and on level | `drv_rsbd.von_min_v` (project row `driver_on_level`, >= 1.8 V); vdrv_pump unregulated, no clamp | met: on level >= 1.956 V at ss_cold, 2.19 V at tt, 2.41 V at ff_hot (run B); energy 4.1 pJ an on-off cycle of the 120 um switch at tt |
| DR-7 efficiency window | converter window from one firing to another, >= 1 us, stored energy taken out; cells start in alternating phases (skip_ctrl init). The make target comparing two window lengths is not built yet (pending) | window as planned; two-length comparison not built yet |
| DR-8 power-down leakage | `powerdown.i_pd_ua` (locked `powerdown_current`, ff_hot); nodes released after the discharge | not yet seen in a full run (pending); the blocks' own off currents: pump 0.90 uA, pdown 0.22 uA at ff_hot (run B) |
| DR-9 discharge B before T | `pdown.vnode_min_v` (project row `discharge_node_min`, >= -0.3 V); T3 first in 3:4 (R34) | met: -0.180 V at ff_hot, -0.092 to -0.180 V over the corners (run B) |
| DR-10 wrong ratio for VIN | vin_guard and its bench | built: vin_guard (switched divider, one comparator; OVER above the ratio's ceiling + 0.1 V), project rows guard_over_* met at every corner (run T); guard park bench (3:4 selected at VIN 3.3 V from zero): PGOOD low and no switch turn-on at every corner since drv_rsbd_p's 4u park keeper (run R had 6 turn-ons at ss_cold, TP_P on at power-up: design notes, sixth session); largest switch voltage 3.302 V at every corner against 3.3 V (a parked switch's node kicked to about -2 mV as VDRV starts): missed, signoff/pending |
| DR-11 ratio change and PGOOD | precharge from the first cycle of every start and restart (wake_seq); the ratio-change bench and the sequencer bench | built: precharge from the first cycle of every start and restart; ratio-change bench (4:3 to 2:1 at VIN 2.5 V, 3 mA): lowest VOUT 1.001 / 1.035 V at tt / ss_cold, PGOOD back after 0.69 / 0.67 us; the ff_hot run printed 0.989 V and 0.67 us but its log holds d_cosim's time reversal, so it gives no figure (run T; signoff/pending); the sequencer bench is not built yet (pending) |
| DR-12 CI time | wall times of the runs, recorded in the README | missed: one whole-circuit run takes 3 to 5 times the 5 min budget (README, Run times); runs shortened and tolerances loosened; the whole signoff's time is recorded by CI |

## Second review of the plan

| case | what was done | state now |
|---|---|---|
| 1 precharge overdrives VOUT at VIN 3.3 V | pdown's precharge is a current mirror limited to 6.5 to 7.6 mA from VIN 1.7 to 3.3 V at every corner (pdown bench); wake-up also run at 2:1, VIN 3.3 V, no load, ff_hot with its peak VOUT (project row `wakeup_peak_2to1`, <= 1.155 V) | precharge 6.46 to 7.62 mA over VIN 1.7 and 3.3 V at tt, ss_cold, ff_hot (met); wakeup_peak_2to1 1.108 V in run T (met; run N 1.171 V): while the stage runs the precharge fires only below the in-band threshold and up to the CLK fall. Two changes of the sixth session that would have brought PGOOD sooner at 2:1 (the stage parked, or not toggling, with the parked precharge until the VIN-high decision) raised this peak to 1.253 and 1.206 V and were not taken (design notes); the converter's window now waits for PGOOD at 2:1 below 2.9 V instead |
| 2 PGOOD needs skips | PGOOD set after 8 strobes in a row of a second comparator (VOUT against 24/25 of VREF, 1.046 V) and cleared after 4 below it, not from skips; the sequencer's own bench that would show it is not built yet | fixed in rtl/wake_seq.sv and the top; its bench case is pending (sequencer bench) |
| 3 wake-up passes when the stage never starts | `wakeup.t_settle_us` stands only if VOUT stays in band from its last entry to the end and the run goes on >= 1 us after the precharge path is last turned off; otherwise 1000 us | built into benches/wakeup.sp; not yet seen in a full run (pending) |

## Review of the first cut

States from run E (the whole `.ci/run` on a clean clone of commit b5df279, the second cut) unless
another run is named; rows whose runs had not ended when this table was written say so.

| ID | guarded by | state now |
|---|---|---|
| RV-1 row points give no figure | every row has a figure at every corner in CI's log; `make main` ends with three figure sets; the converter's window is whole firing-to-firing spans (no length rule) | the stops' causes found (design notes, fourth and fifth sessions): a near-singular Newton step at a regenerating node, retried from its NaN guess; VOUT starts 10 mV above VREF, every whole-circuit run takes xtrtol 7, comp_offset caps its step at 20 ps (run R: no run stopped). Run T, on the netlist with drv_rsbd_p's 4u keeper: the load step at tt stopped at 0.83 us ("cause unrecorded"), and two runs (converter at 2:1, VIN 2.5 V, tt; ratio change at ff_hot) ran to their ends but their logs hold d_cosim's "time reversal in Icarus Shim VPI" (ngspice stepped back a few ps after the logic had advanced), an ngspice error that voids them: 3 of 43 whole-circuit runs without a figure, listed in signoff/pending with what they printed. Open |
| RV-2 efficiency, drive energy | `efficiency_2to1` (every corner, extracted); `converter.p_vin_uw` and `p_vdd_uw` apart; `avfi_cell.e_toggle_pj` (project row `cell_energy_toggle`, <= 7 pJ at tt) and the driver bench's energy an on-off cycle | drive lean but over budget: 9.14 pJ a cell toggle at tt on the extracted cell (first cut 13.8); efficiency at 2:1, VIN 2.6 V 68.6 % (tt) and 68.4 % (ff_hot), PRE at ss_cold (run R; see RV-8) |
| RV-3 run time, device count | README records each bench's time and the whole CI's | 1,853 MOS (first cut 2,749; plan about 1,800); the simulated rational cell's fingers joined (189 devices a cell, not Magic's 369: 24 % less time a run); in run T a converter run took 5 to 13 min with up to 8 at once (run R 8 to 17; plan 8), the wake-up at 3:4 from zero 25 min; the whole CI of run T 4,016 s and of run U 3,900 s (65 to 67 min on this machine; run R 5,438 s, run N 7,431 s; plan 45 min; CI's limit 120), README, Run times |
| RV-4 discharge order after 3:4 | powerdown cases: `discharge_after_park` (3:4 running, RATIO to 11, then EN low) and `discharge_ratio_with_en` (RATIO changed with EN falling), plates >= -0.3 V at ff_hot | built: r34 latched per copy (r34a, r34b) until the discharge ends; -0.180 V in both cases at ff_hot (run E): met |
| RV-5 in-band tap kicked | `comparator_inband.kick_mv` (<= 10 mV) and `wrong_decisions` (0); `converter.pgood_low_ns` (project rows `pgood_window_*`, 0) | tap decoupled (8 pF, vref_div): kick 6.8 to 7.2 mV, no wrong decision at any corner (run R); PGOOD low in the window only at 2:1, VIN 2.5 V (19 to 39 ns, run R), where PGOOD rises after the window opens (see RV-8) |
| RV-6 VDRV sag, on level in circuit | VDRV monitor gates the pump and gives RDY; `converter.vdrv_min_v` and `von_min_v` (project rows, >= 1.8 V) | built: wake_seq leaves its slot on RDY only (a 1 us time-out), the steady decks hold VDRV in the pump's band, the pump's charging switches take a boosted gate: on level 1.67 to 1.79 V at ss_cold, 1.90 to 2.13 V at tt and ff_hot; lowest VDRV 1.89 V at 3:4, VIN 1.0 V, ss_cold, 1.94 to 2.03 V at the other ss_cold points (run R). Open: the on level at ss_cold (limit 1.8 V): G = k(SB + VDRV) with VDRV at about 2 V |
| RV-7 load step after a skip | loadstep bench: the step 3 ns after the first skipping strobe after 0.6 us | built; lowest VOUT 1.034 / 1.034 / 1.057 V (tt / ss_cold / ff_hot), limit 1.0 V: met |
| RV-8 figures with PRE on | converter: failing values (VOUT 0 V, ripple 10 V, efficiency 0 %) when PRE is on in the window; no held VOUT | built; run R failed 2:1 at VIN 2.5 V (every corner) and 2.6 V (ss_cold), where the stage regulates but PGOOD rose at 0.65 to 0.67 us, after the window's latest start. The window may now open up to t_stop - 0.45 us (t_stop 1.2 us at 2:1 below 2.9 V, design notes, sixth session): run T, 2:1, VIN 2.5 V: VOUT 1.075 / 1.086 V at ss_cold / ff_hot with PGOOD high through the window (tt void, RV-1: it printed 1.083 V); 2.6 V: efficiency 68.1 / 63.9 / 67.2 % |
| RV-9 packet at high VIN | k = 1 in 2:1 while vin_guard's VIN-high flag (2.91 V) is set; project rows `ripple_*` at every regulation point (<= 100 mV) | built; ripple at 2:1, VIN 3.3 V 49.6 to 52.7 mV, 4:3 at 2.5 V 90.2 to 95.7 mV (met); missed: 2:1 at 2.5 V (PRE at every corner, RV-8) and 3:4 at 1.7 V (103.5 / 151.3 / 103.3 mV, run R): k escalates by whole cascades, and a VIN-high bound in 3:4 needs a tap above the lv mux's range at VIN 3.3 V |
| RV-10 switch voltage, dead time, strobe to gate | `vdev_*` (<= 3.3 V), `deadtime_*` (>= 0.3 ns), `strobe_to_gate` (<= 7.5 ns), `cell_deadtime` | dead time met at every point (0.45 to 1.09 ns, run R); strobe to gate met at every point: 4.0 to 7.3 ns (run R; run N 7.8 to 8.2 ns at ss_cold: clkgen's gap read falling, the comparator's tail 3u); missed: 3.44 to 3.57 V at 2:1, VIN 3.3 V (BI, B = -I*R_BG entering phase B; a device or limit decision) |
| RV-11 catch-all pending row | the pending list itself | done: signoff/pending holds one row a miss with its figures from run T (27 rows, 8 of them rows not built), no catch-all; signoff fails a listed row under which nothing fails, and an unlisted failing item (run T: three, now listed or fixed) |
| RV-12 start below VIN 1.45 V | project row `wakeup_3to4` (3:4, VIN 1.0 V, 3 mA from zero, <= 3 us) | met at tt: 1.95 us (run R; run N 1.946 us; tt only in CI, ci_corners) |
| RV-13 VDD draw that does not follow the load | `noload_power_2to1` (<= 300 uW, tt); `converter.p_vdd_uw`; each block bench's `i_idle_vdd_ua` | found and removed in 2:1: the first cut's pump, parked with both plates low between gated cycles, bled VDRV into VDD (665 uA in a hand run; under 1 uA now); VDD at 2:1, 3.3 V, tt 143 uW; no-load 106.8 uW at tt (run H's no-load run, whose post script stopped: README). Still high in the cascades: 1.25 mW at 4:3, 1.7 V and 2.12 mW at 3:4, 1.0 V (tt, run H): not yet examined |

## Runs
- A: `signoff run signoff/scsupply.toml` on a clean clone of commit 10f129c (CI's command, through
  `.ci/run`): started at the end of the session and stopped after 30 min to free the machine;
  "partial" figures are the converter runs that had ended (README, Results). CI's log holds the
  whole run of the final commit.
- B: `signoff sim signoff/scsupply.toml drv_rsbd avfi_cell comparator clkgen vdrv_pump pdown
  --corner tt,ss_cold,ff_hot`, cells of commit bce36e0, options reltol 1e-3 (README, Results).
- C: a 0.5 us check deck of the converter (not kept), 2:1, VIN 2.6 V, 3 mA, tt, reltol 1e-3, with
  benches/converter_post.py on its raw file.
- D: the same check deck at 3:4, VIN 1.0 V and at 4:3, VIN 1.7 V, tt.
- E: `.ci/run` (pytest, then `signoff run` on signoff/avfi_cell.toml and signoff/scsupply.toml) on a
  clean clone of commit b5df279 with an empty HOME, 8 cores (its last wake-up runs had not ended
  when this table was written; docs/gen_results.py writes docs/results.md from such a run).
- F: the README's `make main` on a clean clone with an empty HOME.
- G: `signoff sim signoff/scsupply.toml comp_offset -j 3 --corner tt` on the comp_offset deck at
  reltol 1e-3 (this commit's), 30 samples.
- H: `.ci/run` on a clean clone of commit e7648d9 with an empty HOME, 8 cores (abstol 1 nA,
  clkgen gap 20 um), with `make main` (run I) and hand runs sharing the machine: 6,544 s; every
  row at every corner in docs/results.md.
- I: the README's `make main` on a clean clone of e7648d9 with an empty HOME (3,282 s): three
  figure sets; the target failed on signoff sim's exit status (since fixed in the Makefile).
- J: hand runs of this cut in build/ts (not kept): `signoff sim` of the converter at the three
  nominal points and 2:1, VIN 2.5 V, tt; comp_offset with option variants; guard_park at tt;
  powerdown at ff_hot; clkgen and avfi_cell at every corner; stopped decks rerun with options.
- L: the README's `make main` on a clean clone of 7877b9c (this Makefile) with an empty HOME
  (3,165 s): the three figure sets of run I, target passed.
- K: `.ci/run` on a clean clone of commit 7dad1f8 with an empty HOME, 8 cores, run L sharing the
  machine for its first 40 min: 6,805 s; SIGNOFF PASS (avfi_cell), SIGNOFF OPEN (scsupply, 33 of
  72 spec items; every miss on its own pending row; the planted fault caught).
- M: `.ci/run` on a clean clone of commit 4fe7673 with an empty HOME, stopped after its first ten
  converter runs (four of them had stopped with "timestep too small"; design notes, fourth session).
- N: `.ci/run` on a clean clone of commit 5628e21 with an empty HOME, 8 cores (xtrtol 7 at tt and
  ss_cold in the whole-circuit decks), with run O at the lowest priority for its first 35 min:
  7,431 s; SIGNOFF PASS (avfi_cell), SIGNOFF OPEN (scsupply, 47 of 72 spec items; the planted fault caught); every row at every corner in docs/results.md.
- O: the README's `make main` on a clean clone of 5628e21 with an empty HOME, at the lowest
  priority beside run N: its first point reached signoff sim's 30-minute time-out, starved of the
  machine; stopped, not run again.
- P: the README's `make main` on a clean clone of ad13eba (the finger merge, the 2:1 start) with an
  empty HOME, with helpers' and check runs (up to seven at once) sharing the machine: 1,859 s, three figure sets, target
  passed (2:1, 2.6 V: VOUT 1.092 V, ripple 66.0 mV, efficiency 66.6 %; 4:3, 1.8 V: 1.093 V, 64.3 mV,
  62.7 %; 3:4, 1.2 V: 1.090 V, 65.3 mV, 52.6 %).
- Q: `.ci/run` on a clean clone of 3f3114a, stopped after 20 min: the converter at 2:1, VIN 2.5 V,
  ff_hot had stopped at 30.7 ns (the balanced comparator at the first strobe; design notes, fifth
  session). Its avfi_cell configuration ended SIGNOFF PASS.
- R: `.ci/run` on a clean clone of 77259b6 with an empty HOME, 8 cores, nothing else running:
  5,438 s; SIGNOFF PASS (avfi_cell); scsupply ended SIGNOFF FAIL only for four rows of its pending
  list under which nothing failed any more (now dropped), every failing item listed (48 of 72 spec
  items passed; the planted fault caught); no run stopped; every row at every corner in
  docs/results.md.
- S (this session's check runs): `signoff sim` of single benches at one corner while working
  (build/s1, build/s2: converter at ss_cold and tt points, wake-up at ss_cold, vdrv_pump, clkgen,
  comp_offset; build/helperA..C: the helpers' comparator, cell and pump runs) and hand runs of
  stopped decks (/work/scratch, not kept).
- T: `.ci/run` on a clean clone of 977748f with an empty HOME, 8 cores, one hand run sharing the
  machine for its first 20 min: 4,016 s; SIGNOFF PASS (avfi_cell); scsupply SIGNOFF FAIL for three
  items its pending list did not hold (the no-load power, whose deck ended its window past the
  run's last point, fixed in ef16cdc; the load step's stop at tt; the ratio change's void run at
  ff_hot), 44 of 72 spec items passed, the planted fault caught; every row at every corner where a
  run gave values in docs/results.md.
- U: `.ci/run` on a clean clone of deb720b (run T's list, the no-load fix) with an empty HOME, 8
  cores, run W sharing the machine for its first 27 min: 3,900 s; SIGNOFF PASS (avfi_cell), SIGNOFF
  OPEN (scsupply: 45 of 72 spec items passed, every failing item on its pending row, the planted
  fault caught); run T's figures repeated, the no-load power 111.4 uW.
- V (this session's check runs, sixth session): `signoff sim` of single benches at one corner
  (build/v1, v2, v3: converter at 2:1, wake-up, ratio change, line), hand runs of the wake-up deck
  with the plates saved (build/wk2, wk3), the helper's driver, cell and guard park runs (build/hA).
- W: the README's `make main` on a clean clone of 10b5592 with an empty HOME, while run U shared the
  machine: 1,633 s, three figure sets, target passed (2:1, 2.6 V: VOUT 1.095 V, ripple 80.3 mV,
  efficiency 68.1 %; 4:3, 1.8 V: 1.093 V, 63.5 mV, 62.2 %; 3:4, 1.2 V: 1.090 V, 68.2 mV, 51.9 %).
