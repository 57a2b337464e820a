# Crossed corners

Each block's shortest bench is run outside CI at the crossings that the specification's ranges
allow, beside the three locked corners. The corners are in `signoff/crossed/crossed.toml`, and
`make crossed` runs them all with `signoff sim signoff/crossed/crossed.toml BENCH --corner
ss_hot,ff_cold_lv,ff_hot_lv,ss_cold_pf,ff_hot_ps` for BENCH in drv_rsbd, avfi_cell, clkgen,
comparator, vdrv_pump, pdown and vin_guard. The rational cell is simulated extracted from its layout.
The limits are the rows of `signoff/scsupply.toml`.

| corner | process | VDD | temperature | resistors, MIM | crossing |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | wcs, bcs | slow process hot |
| ff_cold_lv | ff | 1.08 V | -40 C | bcs, wcs | fast process cold, low rail |
| ff_hot_lv | ff | 1.08 V | 85 C | bcs, wcs | fast process hot, low rail |
| ss_cold_pf | ss | 1.08 V | -40 C | bcs, wcs | fast passives, slow transistors |
| ff_hot_ps | ff | 1.32 V | 85 C | wcs, bcs | slow passives, fast transistors |

The figures below come from `make crossed` on the blocks of commit b5df279. clkgen, the
comparator, vdrv_pump and drv_rsbd_p have changed since, and their crossings have not been run again.
vin_guard's rows come from `signoff sim signoff/crossed/crossed.toml vin_guard` at the five
crossings on its wider divider, the commit that widened it.
They are not part of the sign-off and `make datasheet` does not rewrite them.

## Misses

| bench, figure | limit | ss_hot | ff_cold_lv | ff_hot_lv | ss_cold_pf | ff_hot_ps |
|---|---|---|---|---|---|---|
| drv_rsbd, driver_on_level (V) | >= 1.8 | 1.251 | 1.731 | 1.638 | 1.625 | 1.985 |
| avfi_cell, on level in the cell (V) | | 1.49 to 1.51 | 1.69 to 1.71 | 1.69 to 1.71 | 1.81 | 2.00 |
| avfi_cell, cell_energy_toggle (pJ) | <= 7 at tt | 7.5 to 10.7 over the crossings |
| pdown, precharge_current, VIN 1.7 / 3.3 V (mA) | 6 to 8 | 6.66 to 7.61 | met | met | 8.40 / 9.84 | no figure / 5.25 |

The driver bench holds VDRV at 2 VDD less the pump's droop under a six-cell burst, 1.91 V at a
1.08 V rail, so every low-rail corner starts short, and hot slow transistors lose a further 0.4 V
in the bootstrap's pass devices. The precharge reference I = Vgs(m1)/R cancels the MOS and resistor
corners only when they move together. At ff_hot_ps, VIN 1.7 V the bench's 5 mA turn-on measure
fails and the run gives no figure. The largest device voltage at VIN 3.3 V is 3.48 to 3.55 V at
every crossing, the same miss as at the locked corners. Each miss stands in `signoff/pending`
(`crossed_on_level`, `crossed_precharge`, and the cell's rows).

## Met

| bench, figure | limit | ss_hot | ff_cold_lv | ff_hot_lv | ss_cold_pf | ff_hot_ps |
|---|---|---|---|---|---|---|
| clkgen, clkgen_nonoverlap (ns) | >= 0.3 | 1.184 | 0.903 | 0.845 | 1.373 | 0.621 |
| comparator, comparator_resolution (ns) | <= 2 | 1.931 | 1.263 | 1.401 | 1.829 | 0.949 |
| vdrv_pump, pump_start (us) | <= 0.3 | 0.242 | 0.140 | 0.149 | 0.282 | 0.100 |
| vdrv_pump, pump_idle_power (uW) | <= 40 | 0.73 | 1.09 | 6.10 | 0.63 | 9.04 |
| pdown, discharge_node_min (V) | >= -0.3 | -0.104 | -0.109 | -0.133 | -0.091 | no figure |
| vin_guard, guard_over_3to4 (V) | 1.7 to 1.8 | 1.761 | 1.761 | 1.767 | 1.761 | 1.761 |
| vin_guard, guard_over_4to3 (V) | 2.5 to 2.6 | 2.578 | 2.572 | 2.572 | 2.572 | 2.578 |
| vin_guard, guard_over_2to1 (V) | 3.3 to 3.4 | 3.371 | 3.371 | 3.359 | 3.371 | 3.371 |
| vin_guard, guard_vin_high (V) | 2.8 to 3.0 | 2.912 | 2.912 | 2.912 | 2.912 | 2.912 |
| avfi_cell, cell_deadtime, VIN 2.6 / 3.3 V (ns) | >= 0.3 | 0.795 / 0.797 | 0.782 / 0.778 | 0.608 / 0.615 | 1.092 / 1.094 | 0.389 / 0.404 |
| avfi_cell, cell_vnode_min, VIN 2.6 / 3.3 V (V) | >= -0.3 | -0.113 / -0.248 | -0.104 / -0.176 | -0.108 / -0.201 | -0.093 / -0.146 | -0.116 / -0.246 |
| drv_rsbd, driver_vdev (V) | <= 3.3 | 3.020 | 3.046 | 3.011 | 3.047 | 3.050 |

The comparator's slowest decision is at ss_hot (1.93 ns), not at the locked ss_cold, which leaves
it 70 ps inside its 2 ns row. The pdown run at ff_hot_ps gives no discharge figure because the
failed precharge measure voids it.
