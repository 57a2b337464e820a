# libscrationalsupply

libscrationalsupply is a fully integrated buck-boost switched-capacitor regulator macro on IHP
SG13G2. It supplies a microcontroller's 1.1 V core rail at 3 mA from any input between 1.0 and
3.3 V with no external capacitor, powers down to microamps and wakes within 3 us.

Six algorithmic voltage-feed-in (AVFI) rational cells of 100 pF, in two cascades of three, give the
ratios 2:1, 4:3 and 3:4. A StrongARM comparator strobed at 50 MHz regulates by pulse skipping, and
each switch has its own gate driver, bootstrapped for the NMOS switches. A guard parks the stage when
VIN is above the selected ratio's span, and a power-down network parks the switches and discharges
the flying capacitors. The logic is SystemVerilog, simulated with the circuit by d_cosim and Icarus.
The topology follows Y. Jiang et al., "A 0.22-to-2.4V-Input Fine-Grained Fully Integrated Rational
Buck-Boost SC DC-DC Converter Using Algorithmic Voltage-Feed-In (AVFI) Topology", ISSCC 2018,
paper 27.1.

The datasheet (`docs/datasheet.md`) gives every figure with its source and run. The blocks' ports
and operation are in `docs/ports.md`.

## Block diagram

```
 VIN ──┬──────────────┬──────────────┬──────────────── vin_guard: VIN divider and one comparator
       │  ┌───────────┴┐  ┌──────────┴─┐  ┌────────┴───┐
       │  │ avfi_cell 1│  │ avfi_cell 2│  │ avfi_cell 3│   two copies (a, b), each cell 100 pF,
       │  │  T1   B1 ──┼──┼─ B2 ───────┼──┼─ B3        │   seven switches and their drivers
       │  └──┬─────────┘  └──┬─────────┘  └──┬─────────┘
 VOUT ─┴─────┴───────────────┴───────────────┴──┬── C_out 2 nF ── VSS
   pdown: precharge VIN to VOUT, discharge of T and B
   clkgen x 6: phase flip-flop and class enables ◄── TOG[5:0]
   skip_ctrl.sv ◄── FIREP, FIRE ── comparator: VOUT against VREF
   wake_seq.sv ── PRE, DIS1, DIS2, PGOOD ◄── comparator: VOUT against 24/25 VREF
   guard_ctrl.sv ── vin_guard's tap and strobe
   vdrv_pump: VDRV = 2 VDD for the drivers, RDY to wake_seq
```

## Pins

| pin | direction | description |
|---|---|---|
| VIN | supply | input, 1.0 to 3.3 V |
| VOUT | output | regulated 1.1 V |
| VDD | supply | always-on 1.2 V logic rail |
| VSS | ground | |
| CLK | input | 50 MHz, the comparator strobes on its rise |
| VREF | input | 1.09 V reference, from a low-impedance source |
| EN | input | high runs the macro, low powers it down |
| RATIO1, RATIO0 | input | ratio select |
| PGOOD | output | high once VOUT has held above 24/25 VREF for 8 strobes in a row |

EN must be low for at least one CLK rise after power-up, because the logic takes its reset from it.
VREF must be driven from a low-impedance source: the macro does not decouple it, and the regulation
comparator's strobes kick it. Every figure is taken with VREF from an ideal source. The power-down
current applies with CLK stopped from the end of the discharge, 10 CLK periods after EN falls, and
CLK must run again before EN rises. PGOOD tests only the band's lower edge and does not flag VOUT
above the band; the stage only sources current, so after a power-down VOUT needs a load of its own
(the core's leakage) to come down into the band.

| RATIO1 RATIO0 | ratio | VIN span |
|---|---|---|
| 00 | 2:1 buck | 2.5 to 3.3 V |
| 01 | 4:3 buck | 1.7 to 2.5 V |
| 10 | 3:4 boost | 1.0 to 1.7 V |
| 11 | parked | |

## Results

The table holds the specification's rows at each corner, from the run named above it. A row in
`signoff/pending` is marked pending. A stretch row gates nothing, and its state is the one the
sign-off prints for it. Every row of the project, with its source, is in the datasheet.

<!-- results: written by docs/gen_datasheet.py from a sign-off run; do not edit by hand -->

Figures from .ci/run on a clean clone of commit 8a14ad5 with an empty HOME, 8 cores, 3,759 s, which ended `SIGNOFF OPEN`.

| figure | condition | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|---|
| VOUT mean | 2:1, VIN 2.5 V, 3 mA | 1.045 to 1.155 V | 1.083 | 1.075 | 1.086 | met |
| VOUT mean | 2:1, VIN 3.3 V, 3 mA | 1.045 to 1.155 V | 1.089 | 1.085 | 1.095 | met |
| VOUT mean | 4:3, VIN 1.7 V, 3 mA | 1.045 to 1.155 V | 1.083 | 1.075 | 1.084 | met |
| VOUT mean | 4:3, VIN 2.5 V, 3 mA | 1.045 to 1.155 V | 1.111 | 1.108 | 1.112 | met |
| VOUT mean | 3:4, VIN 1.0 V, 3 mA | 1.045 to 1.155 V | 1.078 | 1.07 | 1.08 | met |
| VOUT mean | 3:4, VIN 1.7 V, 3 mA | 1.045 to 1.155 V | 1.105 | 1.107 | 1.116 | met |
| efficiency | 2:1, VIN 2.6 V, 3 mA | >= 60 % | 68.12 | 63.86 | 66.34 | met |
| ripple, peak to peak | 2:1, VIN 2.6 V, 3 mA | <= 100 mV | 80.27 | 79.05 | 72.18 | met |
| lowest VOUT, 0.5 to 4 mA step in 1 ns | 4:3, VIN 1.8 V | >= 1 V | 1.045 | 1.036 | 1.058 | met |
| 1 MHz at VOUT for 100 mV p-p on VIN | 2:1, VIN 2.6 V, 3 mA | <= 10 mV | 4.725 | 5.632 | 2.927 | met |
| enable to VOUT within 5 % | 4:3, VIN 1.7 V, 3 mA | <= 3 us | 0.4462 | 1000 | 0.447 | missed (pending) |
| power-down current | EN low, VIN 3.3 V | <= 5 uA |  |  | 2.449 | met |
| no-load power | 2:1, VIN 2.6 V, no load | <= 300 uW | 111.9 |  |  | met |
| comparator offset, mean -/+ 3 sigma | 30 mismatch samples, 3sigma of 30 samples | -20 to 20 mV | -15.8 / 14 | no figure | no figure | met |
| precharge start-up, PRE to 5 mA | VIN 1.7 V | <= 100 ns | 26 | 42.08 | 19.6 | met |
| precharge start-up, PRE to 5 mA | VIN 3.3 V | <= 100 ns | 22.19 | 34.01 | 16.9 | met |
| precharge loop phase margin | VIN 1.7 and 3.3 V | >= 45 deg |  |  |  | not run (pending) |
| model less transistor efficiency | 2:1, VIN 2.6 V, 3 mA | -5 to 5 pts | -2.212 | 0.7883 | -0.723 | met |
| sequencer bench failures | self-checking bench | <= 0 |  |  |  | not run (pending) |
| unknown outputs after reset | Icarus reset test | <= 0 |  |  |  | not run (pending) |
| route violations | stock flow | <= 0 |  |  |  | not run (pending) |
| setup slack, slow corner | stock flow, 5 % derate | >= 0 ns |  |  |  | not run (pending) |
| hold slack, slow corner | stock flow, 5 % derate | >= 0 ns |  |  |  | not run (pending) |
| setup slack, fast corner | stock flow, 5 % derate | >= 0 ns |  |  |  | not run (pending) |
| hold slack, fast corner | stock flow, 5 % derate | >= 0 ns |  |  |  | not run (pending) |
| model efficiency | 3:4, VIN 1.0 V, 3 mA | >= 55 % | 47 | 44.16 | 47.67 | missed (stretch) |
| model efficiency | 4:3, VIN 1.8 V, 3 mA | >= 55 % | 59.41 | 57.45 | 59.7 | met (stretch) |
| model efficiency | 2:1, VIN 2.6 V, 3 mA | >= 55 % | 65.9 | 64.65 | 65.61 | met (stretch) |
| efficiency | 3:4, VIN 1.0 V, 2 mA | >= 70 % | 47.84 |  |  | missed (stretch) |

<!-- end of results -->

## Commands

    python3 -m pip install -r requirements.txt && make main
    python3 -m pip install -r requirements.txt && make test

`make main` draws the rational cell and extracts it, compiles the logic, and runs the converter at
2:1, VIN 2.6 V, 4:3, VIN 1.8 V and 3:4, VIN 1.2 V with 3 mA at the typical corner. It prints the
figure set of each point and fails when a point gives none. `make test` runs pytest and then the
whole sign-off on each configuration in `signoff/`, which is what CI runs.

`make main` on a clean clone of commit 8a14ad5 with an empty HOME, with nothing else running,
took 1,247 s and printed the three figure sets: 2:1, VIN 2.6 V: VOUT 1.0946 V, ripple 80.3 mV,
efficiency 68.1 %; 4:3, VIN 1.8 V: 1.0928 V, 63.4 mV, 62.3 %; 3:4, VIN 1.2 V: 1.0896 V, 68.1 mV,
51.9 %. The commits since changed only documents, the datasheet's generator and its tests,
`signoff/pending`, and a comment and a row's reason in `signoff/scsupply.toml`.

`.ci/run` on a clean clone of commit 8a14ad5 with an empty HOME took 3,759 s on 8 cores with
nothing else running, and ended `SIGNOFF OPEN` with every failing item in `signoff/pending` (the
results above). That is over the plan's 45 min (`signoff/pending`, ci_time). The guards from zero
run outside CI by `make guards`, which was not run on this code, so the datasheet gives their rows
as not run; their last figures stand in `signoff/pending` (guards_ci).

The sign-off command is `signoff`, a tool the project needs on the machine beside ngspice 45 with
d_cosim, Icarus Verilog, and KLayout with the IHP SG13G2 PDK in `$PDK_ROOT`. It judges every figure
against the specification's locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

After a sign-off run, `make datasheet RUN="..."` writes `docs/datasheet.md`, the results table above
and the datasheet's plots from `build/signoff/`. Other targets: `make layout`, `make extracted`,
`make rtl`, `make decode`, and four runs outside CI, each writing its record: `make crossed` (the
leaf benches at crossed corners, `docs/crossed-corners.md`), `make sweep` (the converter over VIN at
every corner, `docs/sweep.md`), `make line-floor` (the line bench with VIN flat,
`docs/line-floor.md`) and `make guards` (the wake-up at 3:4 from zero, the wake-up peak, the guard
park and the ratio change, which CI's time limit leaves out, `docs/guards.md`). `signoff/pending`
says which of these records are not made for the current commit.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the parents `avfi_stage` and `scsupply` |
| `rtl/` | the logic: `skip_ctrl.sv`, `wake_seq.sv`, `guard_ctrl.sv`, `scsupply_ctrl.sv`, and `ratio_decode.svh` written by `model/gen_decode.py` |
| `layout/` | the rational cell drawn with klayout.db, and the finger merge of its extraction |
| `model/` | the AVFI configuration of each cell and its charge flows, and the regulator model |
| `benches/` | ngspice decks and the post scripts that read their raw files |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest, hand-worked cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/design_review.rst` | each finding of the design review, its fix, coverage and state |
| `docs/` | the datasheet and its generator, ports, design notes, crossed corners, plots |
