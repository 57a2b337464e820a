# Crossed corners

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges
allow, beside the three locked corners (tt, ss_cold, ff_hot, which stay as they are). The corners
are in `signoff/crossed/crossed.toml`; `make crossed` runs them all.

| corner | process | rail | temperature | resistors, MIM | what it crosses |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | as ss_cold (wcs, bcs) | slow process hot |
| ff_cold_lv | ff | 1.08 V | -40 C | as ff_hot (bcs, wcs) | fast process cold, low rail |
| ff_hot_lv | ff | 1.08 V | 85 C | as ff_hot | fast process hot, low rail |
| ss_cold_pf | ss | 1.08 V | -40 C | as ff_hot (bcs, wcs) | passives against slow transistors |
| ff_hot_ps | ff | 1.32 V | 85 C | as ss_cold (wcs, bcs) | passives against fast transistors |

Run: `signoff sim signoff/crossed/crossed.toml BENCH -j N --corner ss_hot,ff_cold_lv,ff_hot_lv,ss_cold_pf,ff_hot_ps`
for BENCH in clkgen, comparator, vdrv_pump, pdown, vin_guard (working tree of 2026-12-20 10:13,
these blocks as in commit b5df279) and avfi_cell, drv_rsbd (commit b5df279; the rational cell
extracted from its layout), the same commands that `make crossed` gives. Figures as printed
(the runs' `spec/values.csv` and logs); the limits are the project's rows in
`signoff/scsupply.toml`.

## What failed

- **drv_rsbd, driver_on_level (>= 1.8 V)**: 1.251 V at ss_hot, 1.638 V at ff_hot_lv, 1.625 V at
  ss_cold_pf, 1.731 V at ff_cold_lv; 1.985 V at ff_hot_ps (met). The bench holds VDRV at 2·VDD
  less the pump's droop under a six-cell burst (1.91 V at a 1.08 V rail), so every low-rail corner
  starts short (the row misses at ss_cold too: 1.666 V), and hot slow transistors lose a further
  0.4 V in the bootstrap's pass devices.
- **avfi_cell, the on level in the cell** (von_min_v, no row of its own; the row on the circuit is
  von_min_*): 1.49 to 1.51 V at ss_hot (TO), 1.69 to 1.71 V at ff_cold_lv and ff_hot_lv, 1.81 V at
  ss_cold_pf, 2.00 V at ff_hot_ps. TOG to the last gate 7.2 ns at ss_hot and 6.9 ns at ss_cold_pf
  (3.7 to 5.0 ns at the fast corners). Largest device voltage at VIN 3.3 V 3.48 to 3.55 V at every
  crossing (the same miss as at the locked corners); at VIN 2.6 V at most 2.86 V.
- **avfi_cell, cell_energy_toggle (<= 7 pJ, a tt row)**: 7.5 to 10.7 pJ at the crossings (printed;
  the row is judged at tt only, where it misses too).
- **pdown, precharge_current (6 to 8 mA)**: 8.40 mA (VIN 1.7 V) and 9.84 mA (3.3 V) at ss_cold_pf;
  5.25 mA at ff_hot_ps, VIN 3.3 V, and under 5 mA at ff_hot_ps, VIN 1.7 V, where the bench's 5 mA
  turn-on measure fails and the run gives no figure. Cause: the reference current Vgs(m1)/R
  cancels the MOS and resistor corners only when they move together. 6.66 to 7.61 mA at ss_hot,
  ff_cold_lv, ff_hot_lv (met).

Not mended in this commit: each stands in `signoff/pending` (crossed_on_level, crossed_precharge;
the cell's device voltage at VIN 3.3 V and the energy under their rows there).

## What held

| bench, row | limit | ss_hot | ff_cold_lv | ff_hot_lv | ss_cold_pf | ff_hot_ps |
|---|---|---|---|---|---|---|
| clkgen, clkgen_nonoverlap (ns) | >= 0.3 | 1.184 | 0.903 | 0.845 | 1.373 | 0.621 |
| comparator, comparator_resolution (ns) | <= 2 | 1.931 | 1.263 | 1.401 | 1.829 | 0.949 |
| vdrv_pump, pump_start (us) | <= 0.3 | 0.242 | 0.140 | 0.149 | 0.282 | 0.100 |
| vdrv_pump, pump_idle_power (uW) | <= 40 | 0.73 | 1.09 | 6.10 | 0.63 | 9.04 |
| pdown, discharge_node_min (V) | >= -0.3 | -0.104 | -0.109 | -0.133 | -0.091 | no figure (run voided by the precharge measure) |
| vin_guard, guard_over_3to4 (V) | 1.7 to 1.8 | 1.761 | 1.761 | 1.761 | 1.761 | 1.761 |
| vin_guard, guard_over_4to3 (V) | 2.5 to 2.6 | 2.584 | 2.572 | 2.572 | 2.572 | 2.584 |
| vin_guard, guard_over_2to1 (V) | 3.3 to 3.4 | 3.347 | 3.347 | 3.335 | 3.347 | 3.347 |
| vin_guard, guard_vin_high (V) | 2.8 to 3.0 | 2.912 | 2.906 | 2.912 | 2.912 | 2.912 |
| avfi_cell, cell_deadtime, VIN 2.6 / 3.3 V (ns) | >= 0.3 | 0.795 / 0.797 | 0.782 / 0.778 | 0.608 / 0.615 | 1.092 / 1.094 | 0.389 / 0.404 |
| avfi_cell, cell_vnode_min, VIN 2.6 / 3.3 V (V) | >= -0.3 | -0.113 / -0.248 | -0.104 / -0.176 | -0.108 / -0.201 | -0.093 / -0.146 | -0.116 / -0.246 |
| drv_rsbd, driver_vdev (V) | <= 3.3 | 3.020 | 3.046 | 3.011 | 3.047 | 3.050 |

The comparator's slowest decision is at ss_hot (1.93 ns), not at the locked ss_cold (1.83 ns):
1.08 V and 85 C leave it 70 ps inside its 2 ns row.
