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

**Whole circuit and blocks**: run E: `.ci/run` (pytest, then `signoff run` on each configuration)
on a clean clone of commit b5df279 with an empty HOME, 8 cores. Its last runs had not ended when this commit was made, so the table of every row at every corner is CI's log of this commit (signoff prints each row's worst figure and where). The commits after b5df279 change the order
of the rows in `signoff/scsupply.toml` (so that the longest runs start first) and the corners of six project rows (tt only in CI: see Run times), the Makefile's
`main` target, the pending list and documents, and one bench: comp_offset runs at reltol 1e-3
(its figures below are from that deck, run G); no cell, no other bench or option. The drawn cell's configuration
(signoff/avfi_cell.toml) ended `SIGNOFF PASS` in run E; the models configuration ended `SIGNOFF OPEN` (34 of 72 spec items passed).

Main figures of the converter bench in run E, 3 mA, each cell tt / ss_cold / ff_hot; "stop": the run
stopped with "timestep too small" and gave no figure (RV-1); "PRE": the precharge path came back on in
the window and the bench gave its failing values (RV-8). The efficiency row is judged at 2.6 V; the
other rows at both ends of each span.

| figure | limit | 2:1, 2.5 V | 2:1, 2.6 V | 2:1, 3.3 V | 4:3, 1.7 V | 4:3, 2.5 V | 3:4, 1.0 V | 3:4, 1.7 V |
|---|---|---|---|---|---|---|---|---|
| VOUT mean (V) | 1.045 to 1.155 | 1.07 / PRE / PRE | stop / PRE / 1.08 | 1.09 / 1.08 / 1.09 | 1.08 / 1.07 / 1.08 | 1.11 / 1.1 / 1.11 | 1.08 / PRE / 1.08 | stop / 1.12 / 1.11 |
| ripple (mV) | <= 100 | 119 / PRE / PRE | stop / PRE / 82.5 | 53.3 / 72.7 / 49.7 | 50.6 / 51 / 48.6 | 99.1 / 116 / 94.3 | 59.5 / PRE / 52.8 | stop / 198 / 99.9 |
| efficiency (%) | >= 60 at 2.6 V | 67.3 / PRE / PRE | stop / PRE / 66.9 | 61.8 / 56.7 / 60.9 | 59.4 / 59 / 58.8 | 52.5 / 50.1 / 55.2 | 48.1 / PRE / 47 | stop / 41.4 / 43.3 |
| P from VIN / VDD (uW), tt |  | 4115 / 541 | no figure | 5141 / 140 | 4132 / 1233 | 6007 / 427 | 4440 / 2123 | no figure |
| lowest plate (V) | >= -0.3 | -0.115 / -0.123 / -0.127 | stop / -0.114 / -0.141 | -0.212 / -0.146 / -0.26 | -0.0832 / -0.0709 / -0.0876 | -0.363 / -0.322 / -0.301 | -0.0849 / -0.069 / -0.0805 | stop / -0.361 / -0.378 |
| largest switch voltage (V) | <= 3.3 | 2.62 / 2.62 / 2.63 | stop / 2.71 / 2.74 | 3.51 / 3.45 / 3.56 | 2.37 / 2.09 / 2.56 | 2.86 / 2.82 / 2.8 | 2.3 / 1.85 / 2.52 | stop / 2.57 / 2.72 |
| dead time at the gates (ns) | >= 0.3 | 0.465 / 0.917 / 0.3 | stop / 0.933 / 0.31 | 0.495 / 0.888 / 0.31 | 0.799 / 1.25 / 0.48 | 0.948 / 1.63 / 0.624 | 0.459 / 1.18 / 0.244 | stop / 1.09 / 0.245 |
| on level in circuit (V) | >= 1.8 | 1.91 / 1.29 / 2.1 | stop / 1.27 / 2.1 | 1.95 / 1.29 / 2.14 | 1.92 / 1.29 / 2.07 | 1.96 / 1.29 / 2.11 | 1.97 / 1.29 / 2.08 | stop / 1.29 / 2.11 |
| lowest VDRV (V) | >= 1.8 | 2.16 / 1.88 / 2.3 | stop / 1.88 / 2.31 | 2.2 / 1.91 / 2.39 | 2.13 / 1.83 / 2.28 | 2.19 / 1.94 / 2.36 | 2.19 / 1.62 / 2.29 | stop / 1.87 / 2.32 |
| strobe to last gate (ns) | <= 7.5 (at 2.6 V) | 6.01 / 9.55 / 4.7 | stop / 9.28 / 4.75 | 6 / 9.26 / 4.8 | 6.13 / 9.5 / 4.76 | 6.01 / 9.59 / 4.78 | 6.11 / 10.3 / 4.76 | stop / 9.34 / 4.63 |

Other rows of run E (tt / ss_cold / ff_hot): load step 0.5 to 4 mA at 4:3, VIN 1.8 V:
lowest VOUT 1.034 / 1.034 / 1.057 V (limit 1.0 V, met), the step 3 ns after a skipping strobe
(RV-7); line tone at 2:1, VIN 2.6 V: 14 / failing value (the precharge path on) / 20.8 mV (limit
10 mV, missed); wake-up at 4:3, VIN 1.7 V, 3 mA from zero: 0.41 / stopped at 1.25 us / 0.39 us
(limit 3 us); power-down current at ff_hot, VIN 3.3 V, rail 1.32 V: 6.27 uA (limit 5, missed);
no-load power at 2:1, VIN 2.6 V, tt: 106.8 uW (limit 300, met; VIN 20.6, VDD 86.2 uW); leaf rows
at every corner: comparator resolution 1.19 / 1.83 / 0.95 ns (<= 2), in-band tap kick 7.1 / 6.8 /
7.2 mV (<= 10) with no wrong decision, vin_guard thresholds 1.761-1.767 / 2.572-2.578 /
3.347-3.353 V and VIN-high 2.912 V, precharge 6.46 to 7.62 mA, discharge plate >= -0.180 V, pump
start 0.10 to 0.26 us, clkgen gap >= 0.65 ns, cell dead time >= 0.39 ns, driver on level 1.85 /
1.67 / 2.00 V (missed at ss_cold). Later rows of run E: ratio change 4:3 to 2:1 at VIN 2.5 V, 3 mA: lowest VOUT 1.024 / 1.006 /
1.031 V (limit 1.0, met), PGOOD back 0.51 us after the change (limit 1 us, met); guard park (3:4
selected at VIN 3.3 V): no switch turns on, PGOOD stays low, largest switch voltage 3.301 / 3.302 /
3.302 V (limit 3.3: missed by 1 to 2 mV); discharge cases at ff_hot: lowest plate -0.180 V (met);
wake-up peak at 2:1, VIN 3.3 V, no load, ff_hot: 1.172 V (limit 1.155, missed). The wake-up at
3:4, VIN 1.0 V (three runs of about 40 min) had not ended when this commit was made; a helper run
gave 1.90 us at tt on the schematic cell before TO's driver changed.

**The drawn rational cell** (`signoff run signoff/avfi_cell.toml`, run E): 287.0 × 557.5 um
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
samples; run G: `signoff sim signoff/scsupply.toml comp_offset -j 3 --corner tt` on the comp_offset
deck of this commit): 2 of the 30 samples stop with "timestep too small" at the comparator's clock
buffer, so the row has no figure (pending); the 28 that run give mean -1.15 mV, sigma 3.88 mV,
mean +- 3 sigma -12.8 to +10.5 mV against +-20 mV. In run E (reltol 2e-3) 6 of 30 stopped.
What the in-band comparator's offset does to PGOOD's threshold: `docs/design-notes.md`, comparator.

### Run times

One converter run (1.05 us, the six rational cells extracted, 1,857 MOS) took 14 to 16 min with 8
runs at once (run E: the first eight started together and ended 14 to 16 min later); a wake-up run
(2.1 us) 25 to 40 min; the plan asks at most about 8 min. The whole CI of run E took 7,828 s (130 min: `ci: make test took 7828 s`), with
about 100 core-minutes of other checks sharing the machine, and ended `SIGNOFF PASS` (avfi_cell)
and `SIGNOFF OPEN` (scsupply, 34 of 72 spec items passed, the planted faults caught); its last
37 min ran only the three wake-ups at 3:4; the
plan asks at most 45 min (aim 30) and CI's limit is 120 min. The rows now start their longest
runs first, and six project rows (wake-up at 3:4, ratio change, guard park) run at tt only in CI,
so that CI stays inside its 120 min: their other corners are open in `signoff/pending` (ci_corners). The first cut's whole circuit had 2,749 MOS.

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
each point printing its figure set; it fails at the end if a point gave none. In run F (a clean
clone with an empty HOME) every point stopped with "timestep too small" (2:1 at 0.47 us, 4:3 at 0.77 us, 3:4 at 0.07 us) and the target failed: the stops are open under RV-1 (docs/review.md). `make test` is what `.ci/run` calls. `make crossed` runs the
leaf benches at the crossed corners (outside CI).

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
  state), `design-notes.md` (each design failure, its cause and fix), `gen_results.py` (writes
  `results.md`, every row at every corner, from a signoff run's values; not yet written from a
  whole run), `crossed-corners.md`, `plots/`.
