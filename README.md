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

State: the second cut. The drive is lean (1,853 MOS in the whole circuit against the first cut's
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

**Whole circuit and blocks**: run T: `.ci/run` (pytest, then `signoff run` on each
configuration) on a clean clone of commit 977748f with an empty HOME, 8 cores (one hand run
sharing the machine for its first 20 minutes). Every row at every corner where a run gave values
is in `docs/results.md` (written by `docs/gen_results.py` from run U's values, which repeat run T's); every miss stands
in `signoff/pending`, one row each with its figures. The drawn cell's configuration
(signoff/avfi_cell.toml) ended `SIGNOFF PASS`. The models configuration ended `SIGNOFF FAIL` in
run T for three items its pending list did not yet hold: the no-load power (the deck's window end
with no load fell past the run's last point: fixed in ef16cdc, 111.4 uW in a hand run of that deck
at 2:1, VIN 2.6 V, tt), the load step's stop at tt and the ratio change's void run at ff_hot (both
listed now); 44 of 72 spec items passed, the planted clkgen fault was caught. Run U, the same
`.ci/run` on a clean clone of deb720b (run T's list, and ef16cdc's no-load fix) with an empty HOME,
8 cores, `make main` (run W) sharing the machine for its first 27 min, passed: 3,900 s; avfi_cell
`SIGNOFF PASS`, scsupply `SIGNOFF OPEN` (45 of 72 spec items passed: the no-load power 111.4 uW
now among them; every failing item on its pending row; the planted fault caught); every figure of
run T repeated. The commits after deb720b change the README, the review table, the results, the
design notes and the text of the pending list's own rows (ci_time, window_length_check); no line a
simulator reads and no key signoff judges.

What changed against run R (design notes, sixth session): drv_rsbd_p's park keeper is 4u (TP_P was
on at power-up at ss_cold: guard park 6 turn-ons, 3.434 V); the converter's window may open as late
as t_stop - 0.45 us, with t_stop 1.2 us at 2:1 below 2.9 V (PGOOD there comes after vin_guard's
VIN-high decision and 8 strobes in band, 0.65 to 0.67 us after EN) and 1.05 us elsewhere; the line
bench's period is 0.7 to 1.7 us; the wake-up runs 1.9 us outside 3:4. Two changes of the logic that
would have made PGOOD come sooner at 2:1 were tried and not taken (each raised the wake-up peak at
2:1, VIN 3.3 V, no load, ff_hot over 1.155 V: design notes).

Main figures of the converter bench in run T, 3 mA, each cell tt / ss_cold / ff_hot; "void": the run
printed its figures but its log holds d_cosim's time reversal, an ngspice error, so signoff takes
none from it (RV-1; in brackets the figures it printed, the switch figures from the post script run
by hand on the raw file of the same deck and netlist, build/v3). The efficiency row is judged at
2.6 V; the other rows at both ends of each span. Table from run T's run logs.

| figure | limit | 2:1, 2.5 V | 2:1, 2.6 V | 2:1, 3.3 V | 4:3, 1.7 V | 4:3, 2.5 V | 3:4, 1.0 V | 3:4, 1.7 V |
|---|---|---|---|---|---|---|---|---|
| VOUT mean (V) | 1.045 to 1.155 | void (1.083) / 1.075 / 1.086 | 1.095 / 1.086 / 1.093 | 1.089 / 1.085 / 1.096 | 1.083 / 1.075 / 1.084 | 1.111 / 1.108 / 1.112 | 1.078 / 1.070 / 1.080 | 1.104 / 1.107 / 1.116 |
| ripple (mV) | <= 100 | void (47.0) / 93.0 / 59.6 | 80.3 / 79.0 / 72.3 | 52.2 / 52.7 / 49.4 | 54.3 / 50.8 / 50.8 | 90.2 / 95.8 / 94.1 | 59.4 / 63.7 / 51.4 | 103.5 / 151.3 / 103.3 |
| efficiency (%) | >= 60 at 2.6 V | void (64.1) / 62.5 / 67.4 | 68.1 / 63.9 / 67.2 | 58.9 / 57.7 / 59.1 | 59.5 / 57.2 / 60.3 | 55.9 / 52.0 / 52.8 | 46.2 / 49.1 / 45.8 | 45.5 / 42.0 / 46.4 |
| lowest plate (V) | >= -0.3 | void (-0.112) / -0.091 / -0.119 | -0.138 / -0.104 / -0.140 | -0.218 / -0.143 / -0.270 | -0.083 / -0.072 / -0.090 | -0.211 / -0.140 / -0.274 | -0.084 / -0.077 / -0.092 | -0.106 / -0.095 / -0.117 |
| largest switch voltage (V) | <= 3.3 | void (2.61) / 2.59 / 2.72 | 2.74 / 2.70 / 2.74 | 3.52 / 3.44 / 3.57 | 2.46 / 2.13 / 2.60 | 2.71 / 2.96 / 2.79 | 2.31 / 2.08 / 2.56 | 2.58 / 2.61 / 2.80 |
| dead time at the gates (ns) | >= 0.3 | void (0.50) / 0.72 / 0.48 | 0.50 / 0.73 / 0.48 | 0.52 / 0.74 / 0.50 | 0.67 / 0.94 / 0.62 | 0.81 / 1.09 / 0.76 | 0.55 / 0.82 / 0.46 | 0.56 / 0.79 / 0.45 |
| on level in circuit (V) | >= 1.8 | void (1.93) / 1.76 / 2.10 | 1.94 / 1.76 / 2.09 | 1.94 / 1.79 / 2.11 | 1.92 / 1.72 / 2.09 | 1.95 / 1.78 / 2.11 | 1.90 / 1.67 / 2.07 | 1.93 / 1.77 / 2.12 |
| lowest VDRV (V) | >= 1.8 | void (2.17) / 2.03 / 2.33 | 2.17 / 2.03 / 2.33 | 2.19 / 2.03 / 2.35 | 2.13 / 1.94 / 2.30 | 2.26 / 2.01 / 2.34 | 2.10 / 1.89 / 2.28 | 2.16 / 2.02 / 2.35 |
| strobe to last gate (ns) | <= 7.5 (at 2.6 V) | void (4.89) / 7.21 / 4.12 | 4.91 / 6.94 / 4.21 | 4.87 / 6.96 / 4.33 | 5.65 / 7.30 / 4.74 | 4.95 / 7.02 / 4.08 | 5.07 / 7.33 / 4.04 | 4.87 / 7.04 / 4.01 |
| P from VIN / VDD (uW), tt |  | void (4144 / 853) | 4285 / 516 | 5189 / 303 | 4201 / 1172 | 5867 / 161 | 4434 / 2429 | 6963 / 347 |

What the table shows (run T's run logs; causes in docs/design-notes.md): 2:1, VIN 2.5 V regulates at
every corner with PGOOD high through the window (run R gave the failing values there: the window
opened before PGOOD), 1.075 to 1.086 V, ripple up to 93.0 mV at ss_cold; efficiency at 2:1, VIN 2.6 V
68.1 / 63.9 / 67.2 %, ripple 80.3 / 79.0 / 72.3 mV: met at every corner. Strobe to gate 4.0 to 7.3 ns,
dead time 0.45 ns or more, plates above -0.3 V at every point. Still missed: BI at 3.44 to 3.57 V at
2:1, VIN 3.3 V; ripple at 3:4, VIN 1.7 V (104 / 151 / 103 mV); the on level at ss_cold (1.67 to
1.79 V, following VDRV at about 2 V). One run of 23 was void (2:1, VIN 2.5 V, tt).

Other rows of run T (tt / ss_cold / ff_hot; "void" and "stop": signoff/pending): load step 0.5 to
4 mA at 4:3, VIN 1.8 V: lowest VOUT stop / 1.036 / 1.058 V (limit 1.0 V; the tt run stopped at
0.83 us with "timestep too small", RV-1); line tone at 2:1, VIN 2.6 V: 3.84 / 10.13 / 7.14 mV (limit
10 mV); wake-up at 4:3, VIN 1.7 V, 3 mA from zero: 0.406 / 0.588 / 0.409 us (limit 3 us); wake-up at
3:4, VIN 1.0 V, 3 mA from zero (tt only in CI): 1.945 us (limit 3 us); wake-up peak at 2:1, VIN 3.3
V, no load, ff_hot: 1.108 V (limit 1.155 V); power-down current at ff_hot, VIN 3.3 V: 2.45 uA (limit
5); ratio change 4:3 to 2:1 at VIN 2.5 V, 3 mA: lowest VOUT 1.001 / 1.035 / void (0.989) V, PGOOD
back after 0.690 / 0.670 / void (0.670) us; guard park: largest switch voltage 3.302 V at every
corner (limit 3.3 V), no switch turn-on; discharge cases at ff_hot: lowest plate -0.175 and -0.169
V; efficiency at 3:4, VIN 1.0 V, 2 mA (tt): 47.9 %; leaf rows: comparator resolution 1.02 / 1.53 /
0.831 ns (<= 2), in-band tap kick 7.05 / 6.76 / 7.19 mV (<= 10), vin_guard thresholds 1.761 / 1.767
/ 1.761 / 2.572 / 2.578 / 2.572 / 3.347 / 3.347 / 3.353 V, VIN-high 2.912 V, precharge 6.74 to 7.3 /
6.9 to 7.62 / 6.46 to 7 mA, pump start 0.111 / 0.242 / 0.0758 us, clkgen gap 0.82 / 1.07 / 0.767 ns,
cell dead time 0.564 to 0.573 / 0.725 to 0.734 / 0.507 ns, driver on level 1.85 / 1.666 / 1.999 V
(limit 1.8), energy a cell toggle 9.172 pJ at tt (budget 7).

**The drawn rational cell** (`signoff run signoff/avfi_cell.toml`, run T, as in runs E, H, N and R): 287.0 × 557.5 um
(0.160 mm²), zero DRC errors in the kit's KLayout deck, LVS matched (210 devices, 28 ports),
3,774 fF of extracted wiring; the cell alone at 2:1, VIN 2.6 V, switching every cycle at 25 MHz
with VOUT held at 1.1 V: 69.0 / 69.6 / 68.1 % (tt / ss_cold / ff_hot) from VIN, VDD and VDRV (row cell_eff_2to1, >= 60 %); the
planted layout fault (TP_P's n-well tie ring left out) is caught by the latch-up rule LU.a.

![the drawn rational cell](docs/plots/avfi_cell_layout.png)

`docs/plots/avfi_cell_layout.png`, written by `docs/plots/plot_layout.py` from `make layout`'s GDS.

**Crossed corners** (issue "Crossed corners"; `make crossed`, outside CI): `docs/crossed-corners.md`.
The drivers' on level falls to 1.25 V (driver bench) and 1.49 V (in the cell) at slow process, hot,
1.08 V rail, and pdown's precharge current leaves 6 to 8 mA with the passives against the
transistors (8.4 to 9.8 mA, and under 5 mA); both stand in `signoff/pending`.

**Comparator offset** (locked row comparator_offset, comp_offset bench, tt, 30 fixed-seed mismatch
samples, run T, as in run R): all 30 samples ran: mean -0.90 mV, sigma 4.97 mV, mean +- 3 sigma -15.8 to
+14.0 mV against +-20 mV (met; run N -11.6 to +10.8 mV: the comparator's tail is 3u now, for the
strobe-to-gate delay at ss_cold, and the stronger tail raises the latch's share of the offset). The
deck ramps +-24 mV at 1 mV a strobe (run N: +-30 mV at 0.5 mV) and caps the step at 20 ps, under
the latch's regeneration time constant (design notes, fourth session). What the in-band
comparator's offset does to PGOOD's threshold: `docs/design-notes.md`, comparator.

### Run times

Run U (`.ci/run` on a clean clone of deb720b with an empty HOME, 8 cores; `make main` shared the
machine for its first 27 min) took 3,900 s (65.0 min, 449 core-minutes). Run T (the same on a clean
clone of 977748f; one hand run shared the machine for its first 20 min) took 4,016 s (66.9 min,
470 core-minutes; run R 5,438 s, run N
7,431 s, over CI's 120-min limit, and stop 11's CI did not finish within it). One converter run
(1.05 us, or 1.2 us at 2:1 below 2.9 V; 1,853 MOS, the six rational cells extracted with their
fingers joined) took 5 to 13 min with up to eight runs at once (run R 8 to 17 min), a wake-up from
zero 11 to 25 min (the longest the 3:4 one, 2.1 us; run R 28 to 33 min), the line bench 14 to 17 min,
a ratio change 11 to 13 min (run folders' times in run T). The plan asks at most about 8 min a
whole-circuit run and 45 min for the whole CI (aim 30): both still missed (signoff/pending:
ci_time). Where the time goes (rusage of a converter run to 0.6 us, design notes, fifth session):
87 % in the PSP model's evaluation, which scales with the number of MOS instances; Magic's
extraction gives one instance a finger (369 in the cell against the schematic's 189), which `make
extracted` joins (24 % less time a run). The wake-up at 3:4 from zero runs at tt only in CI
(ci_corners): as a project row it starts after every locked row's runs and sets CI's end.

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
printed the same three figure sets and passed. Run P (the README's command on a clean clone of ad13eba, whose Makefile is this commit's, with an
empty HOME, while helpers' and check runs shared the machine) took 1,859 s and passed: 2:1, 2.6 V:
VOUT 1.092 V, ripple 66.0 mV, efficiency 66.6 %; 4:3, 1.8 V: 1.093 V, 64.3 mV, 62.7 %; 3:4, 1.2 V:
1.090 V, 65.3 mV, 52.6 %. That commit had the finger merge and the 2:1 start, not the later strobe
-to-gate, precharge and RV-1 changes. Run W (the README's command on a clean clone of 10b5592, this
session's code, with an empty HOME, while run U shared the machine) took 1,633 s and passed: 2:1,
2.6 V: VOUT 1.095 V, ripple 80.3 mV, efficiency 68.1 %; 4:3, 1.8 V: 1.093 V, 63.5 mV, 62.2 %; 3:4,
1.2 V: 1.090 V, 68.2 mV, 51.9 %. `make test` is what `.ci/run` calls. `make crossed` runs the leaf benches at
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
  every corner of run U, written by `gen_results.py` from the run's values), `crossed-corners.md`,
  `plots/`.
