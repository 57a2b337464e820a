# Blocks and ports as built

The contract between the blocks of libscrationalsupply: every subcircuit's ports in their order, the
signals between the analog blocks and the logic, and the switch decode. The plan behind it is the
architecture document of the specification ("Blocks", "Topology"); where this page differs from the
plan it says why.

## Supplies and levels
- `VIN` 1.0 to 3.3 V, `VOUT` about 1.1 V, `VDD` 1.2 V ± 10 % (always-on logic rail), `VSS` 0 V.
- `VDRV` = 2·VDD from `vdrv_pump` (2.16 to 2.64 V), unregulated. Gate drive of every NMOS switch
  comes from it through the switch's own bootstrap capacitor.
- Logic signals between blocks are VDD level (lv devices). hv devices (`sg13_hv_nmos`,
  `sg13_hv_pmos`) wherever a node can exceed VDD. No device sees more than 3.3 V between gate,
  drain and source; no flying node goes below −0.3 V or above 3.6 V.

## The switch decode (cell position p = 1, 2, 3 in a cascade; switch s)
Switch index s: 0 `tpp` (TP_P), 1 `tpn` (TP_N), 2 `to`, 3 `bi`, 4 `bo`, 5 `bg`, 6 `bl`.
A switch is on in phase A when `sela_s` is 1 and in phase B when `selb_s` is 1 (never both).

| ratio | p | phase A | phase B |
|---|---|---|---|
| 2:1 | 1, 2, 3 | tpp, bo | to, bg |
| 4:3 | 1 | tpp, bo | to, bl (BL12) |
| 4:3 | 2 | to, bl (BL23) | tpp |
| 4:3 | 3 | tpp | to, bg |
| 3:4 | 1 | tpn, bg | to, bl (BL12) |
| 3:4 | 2 | to, bl (BL23) | tpn |
| 3:4 | 3 | tpn | to, bi |
| parked (11, or not running) | all | none | none |

The `bl` switch of position p links B_p to B_{p+1} (`BNEXT`); position 3 never closes it.

## Turn-on order within a phase (three classes)
An NMOS switch's bootstrapped driver takes its on level from its reference terminal and follows it
(G = k(SB + VDRV)), so the order within a phase is set by the plates, not by the drivers: no top
switch closes while its cell's bottom plate floats (design review DR-5). The bottom-plate switches
go first, together, and the top-plate switches one step later:
- class 1: `bg`
- class 3: `bo`, `bi`, `bl` (with class 1: `bg` never shares a phase with them)
- class 2: `tpp`, `tpn`, `to` (one step, >= 0.3 ns, after classes 1 and 3)

Until the third cut class 3 rose last: in 4:3 and 3:4 a cell whose bottom plate is held only by its
link (`bl`) or by `bi` had B floating while T moved, and B followed T below VSS (-0.32 to -0.43 V in
the whole circuit; design notes, fourth session). A link switch now meets two plates that are
still floating together, and the top switches then move the linked pair as one. `clkgen` gives
each phase three enables, PX1 and PX3 rising together and PX2 one RC step later, all falling
together; phase B's enables rise only after all of phase A's have fallen, and the reverse.

## Subcircuits (cells/, one a file; ports in this order)

| cell | ports |
|---|---|
| `avfi_cell` | `VIN VOUT VDD VDRV VSS T B BNEXT PA1 PA2 PA3 PB1 PB2 PB3 SELA_TPP SELA_TPN SELA_TO SELA_BI SELA_BO SELA_BG SELA_BL SELB_TPP SELB_TPN SELB_TO SELB_BI SELB_BO SELB_BG SELB_BL` |
| `drv_rsbd_dec` | `PA SELA PB SELB IN INB VDD VSS` (a driver's decode: IN = (PA & SELA) \| (PB & SELB), INB its inverse; VDD logic) |
| `drv_rsbd_n` | `PA SELA PB SELB VDD VDRV VSS SA SB G` (bootstrapped NMOS switch driver, TP_N, TO, BI, BO, BL: G rests at VSS, on at k(SB + VDRV); SB the on-level reference) |
| `drv_rsbd_ng` | `PA SELA PB SELB VDD VDRV VSS SA SB G` (BG's driver: G = VSS or VDRV; SB = VSS) |
| `drv_rsbd_p` | `PA SELA PB SELB VDD VDRV VSS SA SB G` (TP_P's driver: G = VIN off, VSS on; SA is its VIN side and supply) |
| `clkgen` | `TOG RST_B INIT VDD VSS PA1 PA2 PA3 PB1 PB2 PB3` |
| `comparator` | `INP INN CLK VDD VSS FIRE FIREP` |
| `vdrv_pump` | `VDD VSS CLK EN VDRV RDY` (RDY: VDD logic, rises the first time VDRV reaches the monitor's upper level and stays high until EN falls) |
| `pdown` | `DIS1 DIS2 R34A R34B PRE FIRE VDD VIN VOUT VSS T1A B1A T2A B2A T3A B3A T1B B1B T2B B2B T3B B3B` |
| `vin_guard` | `VIN VDD VSS CLK EN GEN GSEL3 GSEL2 GSEL1 GSEL0 VREFG GFIRE` |
| `vref_div` | `VREF VSS VREF_LO VREF_G` |

- `avfi_cell`: switch s gets `IN = (PAc & SELA_s) | (PBc & SELB_s)`, c its class. The cell holds its
  flying capacitor (100 pF, cap_cmim units), the seven switches and their drivers; each driver
  (`drv_rsbd_p`, `_n`, `_ng`) takes its class's PA/PB and the switch's SELA/SELB and decodes
  IN itself (`drv_rsbd_dec`). Drawn: layout/avfi_cell.py; the models configuration simulates it
  extracted.
- `clkgen`: `TOG` rising toggles the cell's phase flip-flop; `RST_B` low sets it to `INIT`
  (0: phase A, 1: phase B) and holds all six enables low (every switch of the cell open).
- `comparator`: strobed on `CLK` rise. `FIRE` = 1 when INP (VOUT) < INN (VREF), SR-latched, held
  until the next decision. `FIREP` is the same decision return-to-zero: it rises when the strobe
  resolves "fire" and falls when CLK falls. `FIREP` clocks the toggles, so a decision reaches the
  cells with no clock stage between.
- `vin_guard`: a divider of VIN (on while `EN`), four taps, one passed by the one-hot `GSEL` to one
  `comparator` against `VREFG`; strobed at the CLK rises while `GEN` is high; `GFIRE` = 1 when
  the tap is above `VREFG`. Taps: `GSEL3` trips at VIN 1.76 V (3:4 ceiling), `GSEL2` 2.57 V (4:3),
  `GSEL1` 3.35 V (2:1), `GSEL0` 2.91 V (2:1 VIN-high, one cell a firing).
- `vref_div`: 25 equal units from VREF; `VREF_LO` = 24/25 VREF (in-band threshold, 8 pF),
  `VREF_G` = 15/25 VREF (vin_guard's reference, 1 pF).
- `pdown`: `DIS1` grounds each B node (and T3 instead of B3 in copy a when `R34A`, in copy b when
  `R34B`: the capacitors were charged in 3:4 and that cell 3 was left in phase B, where V_C3 =
  VOUT - VIN is negative), `DIS2` grounds every T and B node; both low releases the nodes. `PRE & FIRE` opens
  the current-limited precharge path VIN → VOUT. In the macro `FIRE` is the comparator's FIRE
  while the stage is parked and FIREP & below while it runs (wake_seq's `pshort`).

## Parents (not listed as cells; included by the decks)
- `avfi_stage` (cells/avfi_stage.spice): copies a and b of the three-cell cascade, C_out 2 nF.
- `scsupply` (cells/scsupply.spice): the macro: stage, six clkgens, the regulation comparator and
  the in-band comparator, the pump, pdown, and the logic (`rtl/scsupply_ctrl.sv`, run in ngspice by
  d_cosim with Icarus). Pins: `VIN VOUT VDD VSS CLK VREF EN RATIO1 RATIO0 PGOOD`.

## Logic (rtl/)
- `skip_ctrl.sv`: `clk rst_n ratio[1:0] fire firep vin_hi` → `k_full phase[5:0] tog[5:0] init[5:0] sela/selb`
  for the three positions. `tog = firep ? seg : 0` with `seg` chosen on the CLK rise from the
  previous decisions (k = 1 after a skip, doubling on each firing in a row: 2:1 single cells round
  robin, up to 6, but 1 while `vin_hi` (VIN above about 2.9 V, design review RV-9); 4:3 and 3:4
  cascades a and b, alternating, both at k = 2). `k_full`: k is at its bound.
- `guard_ctrl.sv`: `clk en ratio[1:0] gfire` → `gen gsel[3:0] over ok vin_hi hi_known`, on CLK falls:
  strobes vin_guard once every 4 periods, takes the fourth decision on the ceiling tap after EN,
  a ratio change or a change back to that tap, and the second on the VIN-high tap (a step of 3/102
  of VIN, a loose threshold), alternates the 2:1 ceiling and VIN-high taps, and keeps OVER and
  VIN-high (both 1 until decided); `hi_known` is high once VIN-high has been decided in 2:1 (always
  in the other ratios).
- `wake_seq.sv`: `clk en ratio[1:0] over guard_ok hi_known vdrv_rdy inband fire k_full ph3a ph3b` → `rst_n
  pre pshort dis1 dis2 pgood ratio_q[1:0] r34a r34b`. `pshort` (RUN) sets how the top fires the precharge
  path (pdown's `FIRE`): low, the comparator's latched FIRE (the whole period, up to VREF); high,
  FIREP & below (to the CLK fall, below the in-band threshold only; second review of the plan,
  case 1). EN is the logic's reset: it must be low for at least one CLK
  rising edge after power-up. EN low parks the stage at once; the flying capacitors are then
  discharged (DIS1 for 5 cycles, DIS2 for 5) and released. The pump slot ends when `vdrv_rdy` is
  high and vin_guard has decided VIN within the ceiling; without `vdrv_rdy` the stage starts after
  a time-out of 50 cycles (1 us) from the start. PGOOD rises after 8 strobes in a row at or above
  the in-band threshold, in 2:1 only once `hi_known` is high. PGOOD falls on EN
  low, a restart, OVER, 4 strobes below the in-band threshold, or 16 firings in a row at full k.
  `r34a`, `r34b`: the capacitors were charged in 3:4 and cell 3 of copy a (b) was left in phase B
  (from skip_ctrl's `phase`, the toggles since the run started), held from the stage's stop until
  a discharge ends (RV-4).
- `scsupply_ctrl.sv`: the three, with one input vector and three output vectors for d_cosim.
- The pump's EN is the macro's EN; its own VDRV monitor clocks it, and its RDY is `vdrv_rdy`.
