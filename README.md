# libscrationalsupply

A fully integrated buck-boost switched-capacitor regulator macro on IHP SG13G2: it supplies a
microcontroller's 1.1 V core rail at 3 mA from any input between 1.0 and 3.3 V with no external
capacitor. Three selectable rational ratios (2:1, 4:3, 3:4) come from six algorithmic
voltage-feed-in (AVFI) rational cells of 100 pF; a StrongARM comparator regulates by pulse
skipping; every NMOS switch has a reference-selective bootstrapped driver; a power-down network
parks the switches and discharges the flying capacitors. Reference: Y. Jiang et al., "A
0.22-to-2.4V-Input Fine-Grained Fully Integrated Rational Buck-Boost SC DC-DC Converter Using
Algorithmic Voltage-Feed-In (AVFI) Topology", ISSCC 2018, paper 27.1.

This is a first cut: every block is on transistors and the whole circuit is simulated in ngspice
with the logic acting; margins, corners, mismatch and layout come next. What is not met or not
built yet is listed, with its figure and reason, in `signoff/pending`.

## Block diagram

```
 VIN ──┬──────────────┬──────────────┬────────────── pdown: precharge VIN → VOUT (≈ 7 mA, fired
       │  ┌───────────┴┐  ┌──────────┴─┐  ┌────────┴───┐       by FIRE while PRE), discharge of T, B
       │  │ avfi_cell 1│  │ avfi_cell 2│  │ avfi_cell 3│   × 2 copies (a, b): 100 pF cap_cmim,
       │  │  T1   B1 ──┼──┼─ B2 ───────┼──┼─ B3        │   7 sg13_hv switches, 7 drivers
       │  └──┬─────────┘  └──┬─────────┘  └──┬─────────┘   (drv_rsbd_n × 6, drv_rsbd_p × 1)
 VOUT ─┴─────┴───────────────┴───────────────┴──┬── C_out 2 nF cap_cmim ── VSS
   clkgen × 6: phase flip-flop, non-overlap, three turn-on classes ◄── TOG[5:0]
   skip_ctrl.sv (ratio decode, segment k) ◄── FIREP/FIRE ── comparator: VOUT vs VREF (1.09 V)
   wake_seq.sv (EN, RATIO) ── PRE, DIS1/DIS2, PUMP_EN, PGOOD ◄── comparator: VOUT vs 0.96·VREF
   vdrv_pump: VDRV = 2·VDD for the drivers
```

Pins: `VIN VOUT VDD VSS CLK VREF EN RATIO1 RATIO0 PGOOD` (docs/ports.md). RATIO 00 = 2:1
(VIN 2.5–3.3 V), 01 = 4:3 (1.7–2.5 V), 10 = 3:4 (1.0–1.7 V), 11 = parked.

## Results

Every figure below names the run that made it. All are on the schematic with estimated wire
loads (no cell is drawn yet); none comes from the model (not built yet) or from extraction.

**Whole circuit** (every analog block on transistors, the logic acting through d_cosim): the rows
of the specification are judged by `signoff run signoff/scsupply.toml`, which CI runs. This first
cut's whole-circuit rows had not been seen in one full run when it was committed (see "Run times"),
so they stand open in `signoff/pending` under one line until the next session lists each miss; the
CI log prints every row's figure at every corner.

The converter runs of that signoff run (on a clean clone of commit 10f129c, converter bench, 3 mA)
that had ended when it was stopped to free the machine for the last checks:

| ratio, VIN | corner | vout_avg_v | ripple_mv | eff_pct | vnode min / max (V) | vdev_max_v | deadtime_min_ns | t_strobe_gate_ns |
|---|---|---|---|---|---|---|---|---|
| 2:1, 2.5 V | tt | 1.087 | 51 | 55.2 | -0.163 / 2.649 | 2.69 | 0.53 | 4.67 |
| 2:1, 2.5 V | ss_cold | 1.071 | 50 | 57.7 | -0.195 / 2.656 | 2.70 | 1.12 | 8.37 |
| 2:1, 2.5 V | ff_hot | 1.089 | 63 | 49.8 | -0.155 / 2.671 | 2.68 | 0.13 | 3.84 |
| 2:1, 2.6 V | tt, ss_cold | run stopped at 51 ns / 31 ns: "timestep too small" under the sign-off options | | | | | | |
| 2:1, 3.3 V | tt | 1.103 | 163 | 52.1 | -0.153 / 3.468 | 3.50 | 0.58 | 4.82 |
| 2:1, 3.3 V | ff_hot | 1.095 | 52 | 44.9 | -0.142 / 3.464 | 3.49 | 0.33 | 3.76 |
| 4:3, 1.7 V | tt | 1.086 | 51 | 53.7 | -0.111 / 1.846 | 2.19 | 0.00 | 5.28 |
| 4:3, 1.7 V | ss_cold | 1.080 | 53 | 58.2 | -0.131 / 1.838 | 1.85 | 0.87 | 8.11 |
| 4:3, 1.7 V | ff_hot | 1.080 | 38 | 46.0 | -0.111 / 1.828 | 2.47 | -1.76 | 4.25 |
| 4:3, 2.5 V | ss_cold | 1.099 | 86 | 50.6 | -0.127 / 2.838 | 2.84 | 1.20 | 8.51 |
| 3:4, 1.0 V | tt | 1.076 | 63 | 46.9 | -0.130 / 1.271 | 2.17 | 0.59 | 4.84 |
| 3:4, 1.7 V | tt | 1.104 | 94 | 39.8 | -0.175 / 2.451 | 2.54 | 0.62 | 4.73 |
| 3:4, 1.7 V | ss_cold | 1.109 | 136 | 43.3 | -0.157 / 2.525 | 2.53 | 1.41 | 8.14 |

Read against the limits: VOUT's mean is in band (1.045 to 1.155 V) at each of these points, and at
tt at five of the six span ends (4:3 at 2.5 V, tt, had not run); the efficiency is 40 to 58 %
(limit 60 % at 2:1, 2.6 V, a point whose runs stopped early); the top plate at VIN 3.3 V puts 3.5 V
across a parked switch (limit 3.3 V); the dead time misses 0.3 ns at ff_hot and reads 0 at 4:3, tt
(not yet examined); strobe to gate is 8.1 to 8.5 ns at ss_cold (limit 7.5 ns); at 2:1, VIN 3.3 V,
tt, one firing of several cells gave 163 mV of ripple.

![VOUT at tt](docs/plots/vout_tt.png)

`docs/plots/vout_tt.png`, written by `docs/plots/plot_converter.py` from the raw files of the runs
above: VOUT of the converter bench at tt; the stage is parked (VOUT held by the bench) until 0.31 us.

Checks made earlier in this session with a 0.5 us check deck of the converter (the converter bench
cut short, not kept), tt:

| point | run | figure |
|---|---|---|
| 2:1, VIN 2.6 V, 3 mA | check deck, tt, reltol 1e-3, start with `uic` | VOUT mean 1.090 V, 1.059 to 1.123 V, over 0.3 to 0.5 us; VDRV 2.11 V |
| same run, converter_post.py | tt | plates -0.157 to 2.78 V; largest switch voltage 2.82 V; dead time at the gates >= 0.60 ns; strobe to last gate 4.57 ns |
| 2:1, VIN 2.6 V, 3 mA | check deck, tt, reltol 2e-3, xtrtol 20 (the sign-off options) | VOUT mean 1.089 V, 1.063 to 1.121 V |
| 3:4, VIN 1.0 V, 3 mA | check deck, tt, operating point start, no VOUT hold | VOUT mean 0.910 V (0.3 to 0.5 us): VOUT fell 0.45 V while parked; the converter bench now holds VOUT through the pump slot |
| 4:3, VIN 1.7 V, 3 mA | check deck, tt | stopped at 0.31 us: time reversal in d_cosim's Icarus shim (docs/design-notes.md) |

**Blocks** (`signoff sim signoff/scsupply.toml drv_rsbd avfi_cell comparator clkgen vdrv_pump pdown
--corner tt,ss_cold,ff_hot`, on the cells of commit bce36e0, simulator options then reltol 1e-3):

| row (project's own) | limit | worst | where | range over corners |
|---|---|---|---|---|
| driver_on_level: drv_rsbd_n gate-source on level (DR-6) | >= 1.8 V | 1.956 V | ss_cold | 1.956 to 2.414 V |
| driver_vdev: largest voltage on a driver or switch device | <= 3.3 V | 3.003 V | ff_hot | 2.601 to 3.003 V |
| discharge_node_min: plate through a discharge, V_C = -0.6 V, R34 (DR-9) | >= -0.3 V | -0.180 V | ff_hot | -0.180 to -0.092 V |
| precharge_current at VIN 1.7 and 3.3 V (second review, case 1) | 6 to 8 mA | 7.62 mA | ss_cold, 3.3 V | 6.46 to 7.62 mA |
| comparator_resolution at 5 mV | <= 2 ns | 1.83 ns | ss_cold | 0.95 to 1.83 ns |
| pump_start: VDRV to 95 % | <= 0.3 us | 0.294 us | ss_cold | 0.094 to 0.294 us |
| clkgen_nonoverlap | >= 0.3 ns | 0.593 ns | ff_hot | 0.593 to 1.320 ns |

Other block figures from the same run: vdrv_pump no-load power 272 / 196 / 372 uW (tt / ss_cold /
ff_hot, budget 40 uW, hence the pump is now clocked only in firing cycles); comparator energy 0.57 pJ
a strobe at tt; drv_rsbd_n energy 4.1 pJ an on-off cycle at tt; avfi_cell at 2:1, VIN 2.6 V with
ideal phase drive: 1.96 mA out at tt, plates -0.141 to 2.81 V. The avfi_cell bench stops at ff_hot
with reltol 1e-3 ("timestep too small"); its deck now sets reltol 2e-4, with which it runs (1.96,
1.77, 2.15 mA out at tt, ss_cold, ff_hot).

**Comparator offset** (locked row comparator_offset, comp_offset bench, tt, 30 fixed-seed mismatch
samples, run by the comparator's first design pass): mean -0.51 mV, sigma 3.66 mV, mean +- 3 sigma
-11.5 to +10.5 mV against +-20 mV.

**Model**: `model/avfi.py` reproduces the plan's configuration of 2:1, 4:3 and 3:4 (41 pytest cases,
`python3 -m pytest -q tests`).

### Run times

One converter run (1.05 us) took about 19 min with 8 runs at once (the runs above); one of the
first length (1.55 us) had not ended after 18 min;
a 0.5 us check run took 4 to 7 min with three at once; one whole-circuit run is over the plan's 5 min
budget by 3 to 5 times. Why: about 2,900 PSP devices (the six cells' drivers are 1,300 of them) at
12 to 14 ms an iteration, and 7 to 12 time points a ns, with every edge of a 50 MHz cycle resolved.
The runs were shortened for CI (converter 1.05 us with a 0.5 us window, line 1.45 us over one
tone period, loadstep 1.0 us, wakeup
2.1 us, powerdown 0.7 us) and the tolerances loosened (reltol 2e-3, xtrtol 20). A whole signoff run
on a clean clone of commit 10f129c (`.ci/run`) was stopped after 30 min, with the converter runs
above ended, to free the machine for the last checks; the first whole run is CI's on the final
commit, and CI's log records its wall time (`ci: make test took N s`). Estimate from the partial
run: about 100 min on 8 cores.

## Set up and run

The project needs the machine's EDA tools: ngspice 45 with d_cosim and Icarus's ivlng, Icarus
Verilog, the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`, the sign-off command installed on this
machine, which judges every figure against the specification's locked limits. Only a run that ends
`SIGNOFF PASS` is signed off; this first cut ends `SIGNOFF OPEN`, with every miss in
`signoff/pending`.

    python3 -m pip install -r requirements.txt && make main    # the main job: the converter at each ratio's nominal point, tt
    python3 -m pip install -r requirements.txt && make test    # the tests: pytest, then signoff run on each configuration

`make main` runs `signoff sim` on the converter bench at 2:1 VIN 2.6 V, 4:3 VIN 1.8 V and 3:4
VIN 1.2 V, 3 mA, typical corner; `make test` is what `.ci/run` calls. `make rtl` compiles the logic
for d_cosim (both targets do it first).

## Layout of the project

- `cells/`: one hand-written SPICE subcircuit a block (`avfi_cell`, `drv_rsbd_n`, `drv_rsbd_p`,
  `clkgen`, `comparator`, `vdrv_pump`, `pdown`) and the parents `avfi_stage` and `scsupply`, which
  the decks include.
- `rtl/`: `skip_ctrl.sv`, `wake_seq.sv`, `scsupply_ctrl.sv` (both for d_cosim) and
  `ratio_decode.svh`, generated by `model/gen_decode.py`.
- `model/avfi.py`: the AVFI configuration of each cell for a ratio, and its charge flows.
- `benches/`: ngspice decks, one a figure set, and the post scripts that read their raw files.
- `signoff/`: `scsupply.limits.toml` (an equal copy of the specification's lock), `scsupply.toml`
  (cells, benches, project rows), `pending`.
- `docs/`: `ports.md` (the blocks' contract), `review.md` (each review finding and its guard),
  `design-notes.md` (each design failure, its cause and fix).
- `tests/`: pytest for the model; `tests/cases/` holds the hand-worked AVFI cases.
