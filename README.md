# libscrationalsupply

A fully integrated buck-boost switched-capacitor regulator macro on IHP SG13G2: it supplies a
microcontroller's 1.1 V core rail at 3 mA from any input between 1.0 and 3.3 V with no external
capacitor. Three selectable rational ratios (2:1, 4:3, 3:4) come from six algorithmic
voltage-feed-in (AVFI) rational cells of 100 pF; a StrongARM comparator regulates by pulse
skipping; every switch has its own gate driver (bootstrapped for the NMOS switches that need it);
a VIN guard parks the stage when VIN is above the selected ratio's span; a power-down network parks
the switches and discharges the flying capacitors. Reference: Y. Jiang et al., "A 0.22-to-2.4V-Input
Fine-Grained Fully Integrated Rational Buck-Boost SC DC-DC Converter Using Algorithmic
Voltage-Feed-In (AVFI) Topology", ISSCC 2018, paper 27.1.

State: the second cut. The drive is lean (1,857 MOS in the whole circuit against the first cut's
2,749), the rational cell is drawn (layout/avfi_cell.py: DRC clean, LVS matched) and every
whole-circuit run simulates the six cells extracted from that layout; the logic, a VIN guard and
the whole-circuit benches carry the first cut's review repairs. Figures not met, parts not built
and the reasons are in `signoff/pending`; the review table `docs/review.md` gives each finding's
guard and state.

## Block diagram

```
 VIN ──┬──────────────┬──────────────┬────────────── vin_guard: VIN divider, one comparator;
       │  ┌───────────┴┐  ┌──────────┴─┐  ┌────────┴───┐   OVER above the ratio's span, VIN-high (2:1)
       │  │ avfi_cell 1│  │ avfi_cell 2│  │ avfi_cell 3│   × 2 copies (a, b), drawn: 100 pF cap_cmim,
       │  │  T1   B1 ──┼──┼─ B2 ───────┼──┼─ B3        │   7 sg13_hv switches, 7 drivers with their
       │  └──┬─────────┘  └──┬─────────┘  └──┬─────────┘   decode (drv_rsbd_p, drv_rsbd_ng, 5 × drv_rsbd_n)
 VOUT ─┴─────┴───────────────┴───────────────┴──┬── C_out 2 nF cap_cmim ── VSS
   pdown: precharge VIN → VOUT (≈ 7 mA, fired by FIRE while PRE; in RUN by FIREP & below only),
          discharge of T, B (B first)
   clkgen × 6: phase flip-flop, non-overlap, three turn-on classes ◄── TOG[5:0]
   skip_ctrl.sv (ratio decode, segment k) ◄── FIREP/FIRE ── comparator: VOUT vs VREF (1.09 V)
   wake_seq.sv (EN, RATIO, OVER, RDY) ── PRE, PSHORT, DIS1/DIS2, R34A/B, PGOOD ◄── comparator: VOUT vs 24/25 VREF
   guard_ctrl.sv ── vin_guard's tap and strobe        vref_div: 24/25 VREF (8 pF), 15/25 VREF
   vdrv_pump: VDRV ≈ 2·VDD for the drivers, clocked by its own VDRV monitor, RDY to wake_seq
```

Pins: `VIN VOUT VDD VSS CLK VREF EN RATIO1 RATIO0 PGOOD` (docs/ports.md). RATIO 00 = 2:1
(VIN 2.5–3.3 V), 01 = 4:3 (1.7–2.5 V), 10 = 3:4 (1.0–1.7 V), 11 = parked. EN must be low for at
least one CLK rising edge after power-up (the logic takes its reset from it).

## Results

Every figure below names the run that made it. Whole-circuit figures come from the circuit on
transistors with the logic acting (d_cosim with Icarus) and the six rational cells extracted from
their layout (capacitance only); the other blocks are schematic. None comes from a model (not
built yet).

**Whole circuit and blocks**: run N: `.ci/run` (pytest, then `signoff run` on each
configuration) on a clean clone of commit 5628e21 with an empty HOME, 8 cores. Every row at every
corner is in `docs/results.md` (written by `docs/gen_results.py` from run N's values); every miss
stands in `signoff/pending`, one row each with its figures. The drawn cell's configuration (signoff/avfi_cell.toml) ended `SIGNOFF PASS`; the models configuration ended `SIGNOFF OPEN` (47 of 72 spec items passed, against 33 in run K; the planted clkgen fault caught). The commits after 5628e21
change the README, the review table, the design notes, the pending list and the benches' run
time-outs (`minutes`, set from run N's run times); no cell, no option and no line a simulator
reads.

What changed against run H (design notes, fourth session): the stage starts on the pump's RDY only
(a 1 us time-out), and the steady-state decks hold VDRV within the pump's band; the pump's charging
switches take a boosted gate; clkgen closes the bottom-plate switches before the top-plate ones;
comp_offset runs at a 20 ps step; the whole-circuit decks run with xtrtol 7 at tt and ss_cold (the
stops of RV-1).

Main figures of the converter bench in run N, 3 mA, each cell tt / ss_cold / ff_hot; "stop": the run
stopped with "timestep too small" and gave no figure (RV-1); "PRE": the precharge path came back on in
the window and the bench gave its failing values (RV-8). The efficiency row is judged at 2.6 V; the
other rows at both ends of each span. Table from run N's run logs.

| figure | limit | 2:1, 2.5 V | 2:1, 2.6 V | 2:1, 3.3 V | 4:3, 1.7 V | 4:3, 2.5 V | 3:4, 1.0 V | 3:4, 1.7 V |
|---|---|---|---|---|---|---|---|---|
| VOUT mean (V) | 1.045 to 1.155 | PRE / PRE / 1.082 | 1.082 / PRE / 1.087 | 1.089 / 1.084 / 1.094 | 1.082 / 1.075 / 1.082 | 1.112 / 1.107 / 1.113 | 1.076 / 1.073 / 1.081 | 1.104 / 1.114 / 1.113 |
| ripple (mV) | <= 100 | PRE / PRE / 106 | 96.1 / PRE / 79.8 | 51.7 / 52.6 / 50.4 | 54.5 / 51 / 51.6 | 90.2 / 95.3 / 93.9 | 59.3 / 63.3 / 53.9 | 94.9 / 159 / 109 |
| efficiency (%) | >= 60 at 2.6 V | PRE / PRE / 69 | 66.4 / PRE / 68.2 | 58.9 / 57.7 / 58.7 | 61.1 / 58.7 / 61.2 | 54.2 / 51.7 / 52.1 | 47.6 / 49 / 46.2 | 44 / 43.5 / 45.1 |
| P from VIN / VDD (uW), tt |  | 5712 / 598 | 4206 / 604 | 5185 / 309 | 4153 / 1076 | 5872 / 351 | 4405 / 2234 | 7249 / 308 |
| lowest plate (V) | >= -0.3 | -0.121 / -0.102 / -0.123 | -0.137 / -0.108 / -0.139 | -0.218 / -0.145 / -0.269 | -0.085 / -0.072 / -0.089 | -0.210 / -0.140 / -0.259 | -0.083 / -0.079 / -0.089 | -0.102 / -0.096 / -0.103 |
| largest switch voltage (V) | <= 3.3 | 2.62 / 2.60 / 2.69 | 2.74 / 2.71 / 2.74 | 3.52 / 3.44 / 3.57 | 2.43 / 2.13 / 2.70 | 2.71 / 3.00 / 2.79 | 2.31 / 2.06 / 2.72 | 2.58 / 2.62 / 2.80 |
| dead time at the gates (ns) | >= 0.3 | 0.67 / 1.11 / 0.43 | 0.70 / 1.09 / 0.32 | 0.68 / 1.14 / 0.33 | 0.94 / 1.49 / 0.60 | 1.10 / 1.67 / 0.73 | 0.71 / 1.13 / 0.36 | 0.70 / 1.11 / 0.35 |
| on level in circuit (V) | >= 1.8 | 1.93 / 1.77 / 2.07 | 1.93 / 1.78 / 2.10 | 1.94 / 1.79 / 2.11 | 1.93 / 1.74 / 2.08 | 1.94 / 1.77 / 2.11 | 1.91 / 1.67 / 2.07 | 1.95 / 1.77 / 2.12 |
| lowest VDRV (V) | >= 1.8 | 2.15 / 2.01 / 2.28 | 2.15 / 2.01 / 2.32 | 2.19 / 2.03 / 2.35 | 2.14 / 1.96 / 2.30 | 2.18 / 2.01 / 2.34 | 2.11 / 1.87 / 2.27 | 2.16 / 1.97 / 2.35 |
| strobe to last gate (ns) | <= 7.5 (at 2.6 V) | 5.45 / 7.8 / 4.4 | 5.34 / 7.98 / 4.17 | 5.47 / 7.92 / 4.23 | 5.88 / 8.08 / 4.81 | 5.34 / 8.14 / 4.44 | 5.49 / 8.24 / 4.49 | 5.51 / 7.77 / 4.2 |

What the table shows (run N's run logs; causes in docs/design-notes.md, fourth session): no
converter run stopped (run H: one of 23; run M, the first ten runs of 4fe7673 with xtrtol 20
everywhere: four of ten). The plates stay above -0.3 V at every point (bottom plate first; run H
-0.36 and -0.43 V in 4:3 and 3:4), the dead time holds everywhere, and at ss_cold 3:4, VIN 1.0 V
and 4:3, VIN 2.5 V now regulate. The on level at ss_cold is 1.67 to 1.79 V (run H 1.27 to 1.29 V:
the start on a VDRV of 1.5 V, now on RDY), under 1.8 V as it follows VDRV (about 2 V there), and
the strobe-to-gate delay at ss_cold is 7.8 to 8.2 ns (run H 9.5 to 10.2 ns). Still missed: the
bottom of the 2:1 span (2.5 V) gives PRE at tt and ss_cold, and 2.6 V at ss_cold (the efficiency
and ripple point); BI at 3.44 to 3.57 V at 2:1, VIN 3.3 V; ripple at 2:1, 2.5 V (ff_hot) and 3:4,
1.7 V (ss_cold 159 mV, ff_hot 109 mV). Efficiency at 2:1, VIN 2.6 V: 66.4 % (tt) and 68.2 %
(ff_hot), with about +-1 point from VDRV's stored energy over the window (design notes).

Other rows of run N (tt / ss_cold / ff_hot; "no value": the run gave none, see signoff/pending):
load step 0.5 to 4 mA at 4:3, VIN 1.8 V: lowest VOUT 1.04 / 1.03 / 1.06 V (limit 1.0 V); line
tone at 2:1, VIN 2.6 V: 30.7 / no value (the bench's 30-minute time-out; PRE in a rerun with a
longer one) / 21.1 mV (limit 10 mV); wake-up at 4:3, VIN 1.7 V, 3 mA from zero: 0.411 / no value
(the 45-minute time-out; 0.570 us in a rerun with a longer one, build/s4) / 0.385 us (limit 3 us); wake-up at 3:4, VIN 1.0 V, 3 mA from zero (tt only in CI):
1.95 us (limit 3 us); wake-up peak at 2:1, VIN 3.3 V, no load, ff_hot:
1.17 V (limit 1.155 V); power-down current at ff_hot, VIN 3.3 V:
2.26 uA (limit 5); ratio change 4:3 to 2:1 at VIN 2.5 V, 3 mA (tt):
lowest VOUT 1.02 V, PGOOD back after 0.51 us;
guard park (tt): largest switch voltage 3.302 V (limit 3.3 V),
0 switch turn-ons; discharge cases at ff_hot: lowest plate
-0.18 and -0.179 V; no-load power
at 2:1, VIN 2.6 V (tt): 107.2 uW (limit 300); efficiency at 3:4,
VIN 1.0 V, 2 mA (tt): 46.1 %; leaf rows: comparator resolution
1.18 / 1.83 / 0.949 ns (<= 2), in-band tap kick 7.07 / 6.78 / 7.21 mV (<= 10), vin_guard
thresholds (tt / ss_cold / ff_hot) 1.761 / 1.767 / 1.761, 2.572 / 2.578 / 2.572 and
3.347 / 3.347 / 3.353 V, precharge 6.74 to 7.3 / 6.9 to 7.62 / 6.46 to 7 mA, pump start
0.111 / 0.242 / 0.0758 us, clkgen gap 0.974 / 1.39 / 0.755 ns, cell dead time 0.736 to 0.742 / 1.1 to 1.1 / 0.495 to 0.495 ns,
driver on level 1.85 / 1.666 / 1.999 V (limit 1.8), energy a cell toggle
9.158 pJ at tt (budget 7).

**The drawn rational cell** (`signoff run signoff/avfi_cell.toml`, run N, as in runs E and H): 287.0 × 557.5 um
(0.160 mm²), zero DRC errors in the kit's KLayout deck, LVS matched (210 devices, 28 ports),
3,774 fF of extracted wiring; the cell alone at 2:1, VIN 2.6 V, switching every cycle at 25 MHz
with VOUT held at 1.1 V: 69.1 / 69.7 / 68.2 % (tt / ss_cold / ff_hot) from VIN, VDD and VDRV (row cell_eff_2to1, >= 60 %); the
planted layout fault (TP_P's n-well tie ring left out) is caught by the latch-up rule LU.a.

![the drawn rational cell](docs/plots/avfi_cell_layout.png)

`docs/plots/avfi_cell_layout.png`, written by `docs/plots/plot_layout.py` from `make layout`'s GDS.

**Crossed corners** (issue "Crossed corners"; `make crossed`, outside CI): `docs/crossed-corners.md`.
The drivers' on level falls to 1.25 V (driver bench) and 1.49 V (in the cell) at slow process, hot,
1.08 V rail, and pdown's precharge current leaves 6 to 8 mA with the passives against the
transistors (8.4 to 9.8 mA, and under 5 mA); both stand in `signoff/pending`.

**Comparator offset** (locked row comparator_offset, comp_offset bench, tt, 30 fixed-seed mismatch
samples, run N): all 30 samples ran: mean -0.38 mV, sigma 3.73 mV, mean +- 3 sigma -11.6 to
+10.8 mV against +-20 mV (met). The deck now caps the step at 20 ps, under the latch's regeneration time
constant: with the step left free, 1 of 30 samples stopped in run H (a Newton step to NaN, retried
from that guess: design notes, fourth session). What the in-band comparator's offset does to
PGOOD's threshold: `docs/design-notes.md`, comparator.

### Run times

One converter run (1.05 us, the six rational cells extracted, 1,835 MOS) took 11 to 25 min in run N
with eight runs at once (xtrtol 7 at tt and ss_cold), a wake-up run (2.1 us) 20 to 40 min (at ss_cold one reached its 45-minute time-out; the line bench at ss_cold its 30); the plan
asks at most about 8 min. The whole CI of run N (`.ci/run` on a clean clone of 5628e21 with an
empty HOME; a `make main` at the lowest priority shared the machine for its first 35 min and got
little of it) took 7,431 s (124 min: `ci: make test took 7431 s`), over CI's 120-min limit on this machine; stop 10's CI (7dad1f8, xtrtol 20
everywhere) took 5,771 s, and runs H and K, on this machine with `make main` sharing it, 6,544
and 6,805 s. The plan asks at most 45 min (aim 30) and CI's limit is 120 min: six project rows
(wake-up at 3:4, ratio change, guard park) run at tt only in CI, and their other corners are open
in `signoff/pending` (ci_corners). The first cut's whole circuit had 2,749 MOS.

## Set up and run

The project needs the machine's EDA tools: ngspice 45 with d_cosim and Icarus's ivlng, Icarus
Verilog, KLayout with the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`, the sign-off command
installed on this machine, which judges every figure against the specification's locked limits.
Only a run whose last line is `SIGNOFF PASS` is signed off; this cut's models configuration ends
`SIGNOFF OPEN`, with every miss in `signoff/pending`.

    python3 -m pip install -r requirements.txt && make main    # the main job: the converter at each ratio's nominal point, tt
    python3 -m pip install -r requirements.txt && make test    # the tests: pytest, then signoff run on each configuration

`make main` draws the cell and extracts it (`make extracted`: `make layout`, then `signoff extract`
and `layout/merge_fingers.py`), compiles the logic (`make rtl`) and runs `signoff sim`
on the converter bench at 2:1 VIN 2.6 V, 4:3 VIN 1.8 V and 3:4 VIN 1.2 V, 3 mA, typical corner,
one point after another, and prints each point's figure set (VOUT, ripple, efficiency, the powers,
plates, switch voltage, dead time, on level, strobe to gate); it fails at the end if a point gave
none. signoff sim's own judgement of every converter row at each point (rows of other points, no
load and 2 mA, among them) is in `build/main/*.log`. Run I (the README's command on a clean clone of
e7648d9 with an empty HOME, while run H shared the machine) took 3,282 s and gave all three figure
sets (2:1, 2.6 V: VOUT 1.075 V, ripple 83.3 mV, efficiency 68.2 %; 4:3, 1.8 V: 1.090 V, 66.8 mV,
61.6 %; 3:4, 1.2 V: 1.089 V, 64.0 mV, 53.8 %), but that commit's target judged each point by
signoff sim's exit status, which is non-zero for the rows of other points, and failed; the target
now judges a point by its figure set: run L (the README's command on a clean clone of 7877b9c,
whose Makefile is this commit's, with an empty HOME, while CI shared the machine) took 3,165 s,
printed the same three figure sets and passed. Run O (the README's command on a clean clone of
5628e21 with an empty HOME, started at the lowest priority beside run N) got too little of the
machine: its first point reached signoff sim's 30-minute time-out, and it was stopped; it was not
run again on this commit's code, whose Makefile is run L's (of its three points, run N ran
2:1, VIN 2.6 V, tt: its figures are in the table above). `make test` is what `.ci/run` calls. `make crossed` runs the leaf benches at
the crossed corners (outside CI).

## Layout of the project

- `cells/`: one hand-written SPICE subcircuit a block (`avfi_cell`, `drv_rsbd_dec`, `drv_rsbd_n`,
  `drv_rsbd_ng`, `drv_rsbd_p`, `clkgen`, `comparator`, `vdrv_pump`, `pdown`, `vin_guard`,
  `vref_div`) and the parents `avfi_stage` and `scsupply`, which the decks include.
- `layout/avfi_cell.py`: the rational cell drawn with klayout.db and the kit's PCells; `make layout`
  writes `build/layout/avfi_cell.gds` (never committed). `layout/merge_fingers.py`: `make extracted`
  joins the parallel fingers of the cell's extraction (`signoff extract`, one device a finger) into
  one instance each, the netlist the whole-circuit benches simulate (signoff checks it against the
  schematic); never committed.
- `rtl/`: `skip_ctrl.sv`, `wake_seq.sv`, `guard_ctrl.sv`, `scsupply_ctrl.sv` (all three for d_cosim)
  and `ratio_decode.svh`, generated by `model/gen_decode.py`.
- `model/avfi.py`: the AVFI configuration of each cell for a ratio, and its charge flows.
- `benches/`: ngspice decks, one a figure set, and the post scripts that read their raw files.
- `signoff/`: `scsupply.limits.toml` (an equal copy of the specification's lock), `scsupply.toml`
  (kind models: cells, benches, project rows, the circuit fault), `avfi_cell.toml` (kind analog:
  the drawn cell's DRC, LVS, extraction, its own row and the layout fault), `crossed/crossed.toml`
  (the crossed corners, outside CI), `pending`.
- `tests/`: pytest for the model; `tests/cases/` holds the hand-worked AVFI cases;
  `tests/faults/` the planted faults (patches).
- `docs/`: `ports.md` (the blocks' contract), `review.md` (each review finding, its guard and
  state), `design-notes.md` (each design failure, its cause and fix), `results.md` (every row at
  every corner of run H, written by `gen_results.py` from the run's values), `crossed-corners.md`,
  `plots/`.
