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
   pdown: precharge VIN → VOUT (≈ 7 mA, fired by FIRE while PRE), discharge of T, B (B first)
   clkgen × 6: phase flip-flop, non-overlap, three turn-on classes ◄── TOG[5:0]
   skip_ctrl.sv (ratio decode, segment k) ◄── FIREP/FIRE ── comparator: VOUT vs VREF (1.09 V)
   wake_seq.sv (EN, RATIO, OVER, RDY) ── PRE, DIS1/DIS2, R34A/B, PGOOD ◄── comparator: VOUT vs 24/25 VREF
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

**Whole circuit and blocks**: run H: `.ci/run` (pytest, then `signoff run` on each
configuration) on a clean clone of commit e7648d9 with an empty HOME, 8 cores. Every row at
every corner is in `docs/results.md` (written by `docs/gen_results.py` from run H's values); every
miss stands in `signoff/pending`, one row each with its figures. The drawn cell's configuration
(signoff/avfi_cell.toml) ended `SIGNOFF PASS`; the models configuration ended `SIGNOFF OPEN`
(32 of 72 spec items passed; the planted clkgen fault caught). The commits after e7648d9 change
the converter's post script (a run with no switching, the no-load point, now prints its other
figures: run H's no-load run gave 106.8 uW from VIN and VDD, within 300 uW, but no value, as the
post script stopped on finding no phase change; the script of this commit, run by hand on run H's
raw file, prints the same figures and the switches' on level, but no dead time or strobe-to-gate
delay, as nothing switched), the Makefile's `main` target, the
pending list, documents and comments (the converter deck's header, the options' note in signoff/scsupply.toml); no cell, no option and no line a simulator reads.

Main figures of the converter bench in run H, 3 mA, each cell tt / ss_cold / ff_hot; "stop": the run
stopped with "timestep too small" and gave no figure (RV-1); "PRE": the precharge path came back on in
the window and the bench gave its failing values (RV-8). The efficiency row is judged at 2.6 V; the
other rows at both ends of each span. Table from run H's run logs.

| figure | limit | 2:1, 2.5 V | 2:1, 2.6 V | 2:1, 3.3 V | 4:3, 1.7 V | 4:3, 2.5 V | 3:4, 1.0 V | 3:4, 1.7 V |
|---|---|---|---|---|---|---|---|---|
| VOUT mean (V) | 1.045 to 1.155 | 1.071 / PRE / PRE | 1.075 / PRE / 1.084 | 1.092 / 1.085 / 1.093 | 1.080 / 1.075 / 1.082 | 1.115 / stop / 1.111 | 1.076 / PRE / 1.078 | 1.107 / 1.098 / 1.113 |
| ripple (mV) | <= 100 | 118.7 / PRE / PRE | 83.3 / PRE / 82.4 | 56.2 / 75.0 / 49.6 | 60.5 / 51.6 / 50.7 | 100.6 / stop / 94.4 | 59.6 / PRE / 52.7 | 92.5 / 101.1 / 97.5 |
| efficiency (%) | >= 60 at 2.6 V | 67.3 / PRE / PRE | 68.2 / PRE / 66.7 | 60.8 / 57.4 / 60.9 | 58.7 / 58.9 / 58.2 | 53.8 / stop / 55.2 | 48.1 / PRE / 47.0 | 44.4 / 42.1 / 44.5 |
| P from VIN / VDD (uW), tt |  | 4124 / 526 | 4158 / 459 | 5215 / 143 | 4172 / 1248 | 5920 / 389 | 4440 / 2124 | 6996 / 525 |
| lowest plate (V) | >= -0.3 | -0.116 / -0.115 / -0.127 | -0.129 / -0.112 / -0.142 | -0.213 / -0.144 / -0.260 | -0.084 / -0.070 / -0.089 | -0.363 / stop / -0.322 | -0.086 / -0.068 / -0.087 | -0.345 / -0.425 / -0.361 |
| largest switch voltage (V) | <= 3.3 | 2.62 / 2.62 / 2.63 | 2.73 / 2.71 / 2.74 | 3.51 / 3.44 / 3.56 | 2.36 / 2.08 / 2.56 | 2.86 / stop / 2.82 | 2.30 / 1.81 / 2.52 | 2.54 / 2.57 / 2.74 |
| dead time at the gates (ns) | >= 0.3 | 0.70 / 1.00 / 0.48 | 0.71 / 1.08 / 0.49 | 0.74 / 0.90 / 0.47 | 0.94 / 1.49 / 0.63 | 1.20 / stop / 0.80 | 0.65 / 1.30 / 0.31 | 0.65 / 1.12 / 0.35 |
| on level in circuit (V) | >= 1.8 | 1.92 / 1.29 / 2.10 | 1.95 / 1.27 / 2.10 | 1.95 / 1.29 / 2.14 | 1.93 / 1.29 / 2.10 | 1.95 / stop / 2.11 | 1.97 / 1.29 / 2.08 | 1.94 / 1.29 / 2.11 |
| lowest VDRV (V) | >= 1.8 | 2.13 / 1.88 / 2.30 | 2.18 / 1.88 / 2.31 | 2.20 / 1.91 / 2.39 | 2.13 / 1.83 / 2.32 | 2.19 / stop / 2.36 | 2.19 / 1.62 / 2.29 | 2.16 / 1.86 / 2.32 |
| strobe to last gate (ns) | <= 7.5 (at 2.6 V) | 6.1 / 9.6 / 4.8 | 6.2 / 9.6 / 5.1 | 6.6 / 9.5 / 4.9 | 6.5 / 10.0 / 4.9 | 6.2 / stop / 5.0 | 6.3 / 10.2 / 4.9 | 5.9 / 9.6 / 4.8 |

What the table shows, with the causes read from run H's raw files (docs/design-notes.md, third
session): at tt every point regulates and 2:1, VIN 2.6 V gives 68.2 % (limit 60) with 83.3 mV of
ripple; the dead time now holds at every point (clkgen's gap 20 um; run E: 0.244 ns at 3:4,
ff_hot). The on level of 1.27 to 1.29 V at ss_cold is the stage's first on-interval, started by
wake_seq's time-out while VDRV is still at 1.5 V; at the bottom of the 2:1 span (2.5 V) VOUT sags
to 1.01 to 1.03 V at full k at every corner, and at ss_cold and ff_hot PGOOD falls and the
precharge path comes back on.

Other rows of run H (tt / ss_cold / ff_hot): load step 0.5 to 4 mA at 4:3, VIN 1.8 V: lowest
VOUT 1.034 / 1.034 / 1.057 V (limit 1.0 V, met); line tone at 2:1, VIN 2.6 V: 14.2 / failing
value (the precharge path on) / 21.4 mV (limit 10 mV, missed); wake-up at 4:3, VIN 1.7 V, 3 mA
from zero: stop at 1.61 us / stop at 1.89 us / 0.385 us (limit 3 us); wake-up at 3:4, VIN 1.0 V,
3 mA from zero (tt only in CI): 1.95 us (limit 3 us, met); wake-up peak at 2:1, VIN 3.3 V, no
load, ff_hot: 1.172 V (limit 1.155, missed); power-down current at ff_hot, VIN 3.3 V, rail
1.32 V: 6.27 uA (limit 5, missed: 0.65 uA from VIN, 5.62 uA from VDD in a hand run of the same
bench); ratio change 4:3 to 2:1 at VIN 2.5 V, 3 mA (tt): lowest VOUT 1.024 V, PGOOD back after
0.51 us (met); guard park (tt): no switch turns on, PGOOD stays low, largest switch voltage
3.301 V (limit 3.3, missed by 1.4 mV: a parked TP_N gate kicked to -1.4 mV); discharge cases at
ff_hot: lowest plate -0.180 V (met); leaf rows at every corner: comparator resolution 1.18 /
1.83 / 0.95 ns (<= 2), in-band tap kick 7.1 / 6.8 / 7.2 mV (<= 10) with no wrong decision,
vin_guard thresholds 1.761-1.767 / 2.572-2.578 / 3.347-3.353 V and VIN-high 2.912 V, precharge
6.46 to 7.62 mA, pump start 0.10 to 0.26 us, clkgen gap 1.04 / 1.51 / 0.80 ns, cell dead time
0.80 / 1.23 / 0.56 ns, driver on level 1.85 / 1.67 / 2.00 V (missed at ss_cold), energy a cell
toggle 9.23 pJ at tt (budget 7).

**The drawn rational cell** (`signoff run signoff/avfi_cell.toml`, run H, as in run E): 287.0 × 557.5 um
(0.160 mm²), zero DRC errors in the kit's KLayout deck, LVS matched (210 devices, 28 ports),
3,774 fF of extracted wiring; the cell alone at 2:1, VIN 2.6 V, switching every cycle at 25 MHz
with VOUT held at 1.1 V: 68.2 to 69.7 % from VIN, VDD and VDRV (row cell_eff_2to1, >= 60 %); the
planted layout fault (TP_P's n-well tie ring left out) is caught by the latch-up rule LU.a.

![the drawn rational cell](docs/plots/avfi_cell_layout.png)

`docs/plots/avfi_cell_layout.png`, written by `docs/plots/plot_layout.py` from `make layout`'s GDS.

**Crossed corners** (issue "Crossed corners"; `make crossed`, outside CI): `docs/crossed-corners.md`.
The drivers' on level falls to 1.25 V (driver bench) and 1.49 V (in the cell) at slow process, hot,
1.08 V rail, and pdown's precharge current leaves 6 to 8 mA with the passives against the
transistors (8.4 to 9.8 mA, and under 5 mA); both stand in `signoff/pending`.

**Comparator offset** (locked row comparator_offset, comp_offset bench, tt, 30 fixed-seed mismatch
samples, run H): 1 of the 30 samples (12) stops with "timestep too small" at the comparator's clock
buffer, so the row has no figure (pending); the 29 that run give mean -1.03 mV, sigma 3.84 mV,
mean +- 3 sigma -12.6 to +10.5 mV against +-20 mV. What the in-band comparator's offset does to
PGOOD's threshold: `docs/design-notes.md`, comparator.

### Run times

One converter run (1.05 us, the six rational cells extracted, 1,857 MOS) took 13.6 to 14.4 min
with eight runs at once (hand runs of this cut, build/ts/m_*) and 17 to 24 min in run H, where
the machine also ran `make main`; a wake-up run (2.1 us) 25 to 40 min; the plan asks at most
about 8 min. The whole CI of run H took 6,544 s (109 min: `ci: make test took 6544 s`), with about
55 core-minutes of `make main` and 50 of hand runs sharing the machine, and run K (`.ci/run` on a
clean clone of 7dad1f8, this commit's code, with run L's `make main` sharing the machine for its
first 40 min) took 6,805 s (113 min), close to CI's limit, and ended as run H did: `SIGNOFF PASS`
(avfi_cell), `SIGNOFF OPEN` (scsupply, 33 of 72 spec items, the no-load row now met at 106.8 uW,
every miss on its own pending row; the planted fault caught); run E took 7,828 s. The
plan asks at most 45 min (aim 30) and CI's limit is 120 min: six project rows (wake-up at 3:4,
ratio change, guard park) run at tt only in CI, and their other corners are open in
`signoff/pending` (ci_corners). The first cut's whole circuit had 2,749 MOS.

## Set up and run

The project needs the machine's EDA tools: ngspice 45 with d_cosim and Icarus's ivlng, Icarus
Verilog, KLayout with the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`, the sign-off command
installed on this machine, which judges every figure against the specification's locked limits.
Only a run whose last line is `SIGNOFF PASS` is signed off; this cut's models configuration ends
`SIGNOFF OPEN`, with every miss in `signoff/pending`.

    python3 -m pip install -r requirements.txt && make main    # the main job: the converter at each ratio's nominal point, tt
    python3 -m pip install -r requirements.txt && make test    # the tests: pytest, then signoff run on each configuration

`make main` draws the cell (`make layout`), compiles the logic (`make rtl`) and runs `signoff sim`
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
printed the same three figure sets and passed. `make test` is what `.ci/run` calls. `make crossed` runs the leaf benches at
the crossed corners (outside CI).

## Layout of the project

- `cells/`: one hand-written SPICE subcircuit a block (`avfi_cell`, `drv_rsbd_dec`, `drv_rsbd_n`,
  `drv_rsbd_ng`, `drv_rsbd_p`, `clkgen`, `comparator`, `vdrv_pump`, `pdown`, `vin_guard`,
  `vref_div`) and the parents `avfi_stage` and `scsupply`, which the decks include.
- `layout/avfi_cell.py`: the rational cell drawn with klayout.db and the kit's PCells; `make layout`
  writes `build/layout/avfi_cell.gds` (never committed).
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
