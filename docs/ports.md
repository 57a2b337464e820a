# Blocks and ports

This page is the contract between the blocks of libscrationalsupply: every subcircuit's ports in
their order, the signals between the analog blocks and the logic, the switch decode, and how each
block operates. Figures are in the datasheet.

## Supplies and levels

| net | range | notes |
|---|---|---|
| VIN | 1.0 to 3.3 V | input |
| VOUT | 1.1 V | regulated output, 2 nF on chip |
| VDD | 1.08 to 1.32 V | always-on logic rail |
| VDRV | 2 VDD less up to 0.25 V | driver rail from `vdrv_pump`, unregulated |
| VSS | 0 V | ground and substrate |

Logic signals between blocks are at VDD level on lv devices. hv devices (`sg13_hv_nmos`,
`sg13_hv_pmos`) are used wherever a node can exceed VDD. No device may see more than 3.3 V between
gate, drain and source, and no flying node may go below -0.3 V or above 3.6 V.

## Switch decode

A cell has seven switches, indexed s = 0 `tpp` (TP_P), 1 `tpn` (TP_N), 2 `to`, 3 `bi`, 4 `bo`, 5 `bg`
and 6 `bl`. A switch is on in phase A when `sela_s` is 1 and in phase B when `selb_s` is 1, never in
both. The decode depends on the ratio and on the cell's position p in its cascade.

| ratio | p | phase A | phase B |
|---|---|---|---|
| 2:1 | 1, 2, 3 | tpp, bo | to, bg |
| 4:3 | 1 | tpp, bo | to, bl (B1 to B2) |
| 4:3 | 2 | to, bl (B2 to B3) | tpp |
| 4:3 | 3 | tpp | to, bg |
| 3:4 | 1 | tpn, bg | to, bl (B1 to B2) |
| 3:4 | 2 | to, bl (B2 to B3) | tpn |
| 3:4 | 3 | tpn | to, bi |
| parked | all | none | none |

The `bl` switch of position p links B_p to B_p+1 (`BNEXT`). Position 3 never closes it.

## Turn-on order

An NMOS switch's bootstrapped driver takes its on level from the switch's reference terminal and
follows it, G = k(SB + VDRV), so the order within a phase is set at the plates. The bottom-plate
switches close first, and the top-plate switches one RC step later, so no top switch closes while
its cell's bottom plate floats. A link switch therefore joins two plates that are still floating,
and the top switches then move the linked pair as one.

| class | switches | enable rises |
|---|---|---|
| 1 | bg | first |
| 3 | bo, bi, bl | with class 1 (bg never shares a phase with them) |
| 2 | tpp, tpn, to | one step, at least 0.3 ns, after classes 1 and 3 |

All three enables of a phase fall together. A phase's enables rise only after every enable of the
other phase has fallen.

## Subcircuits

Each block is one file in `cells/`, with its ports in this order.

| cell | ports |
|---|---|
| `avfi_cell` | `VIN VOUT VDD VDRV VSS T B BNEXT PA1 PA2 PA3 PB1 PB2 PB3 SELA_TPP SELA_TPN SELA_TO SELA_BI SELA_BO SELA_BG SELA_BL SELB_TPP SELB_TPN SELB_TO SELB_BI SELB_BO SELB_BG SELB_BL` |
| `drv_rsbd_dec` | `PA SELA PB SELB IN INB VDD VSS` |
| `drv_rsbd_n` | `PA SELA PB SELB VDD VDRV VSS SA SB G`, parameters `nu`, `kb` |
| `drv_rsbd_ng` | `PA SELA PB SELB VDD VDRV VSS SA SB G`, parameter `nu` |
| `drv_rsbd_p` | `PA SELA PB SELB VDD VDRV VSS SA SB G` |
| `clkgen` | `TOG RST_B INIT VDD VSS PA1 PA2 PA3 PB1 PB2 PB3` |
| `comparator` | `INP INN CLK VDD VSS FIRE FIREP` |
| `vdrv_pump` | `VDD VSS CLK EN VDRV RDY` |
| `pdown` | `DIS1 DIS2 R34A R34B PRE FIRE VDD VIN VOUT VSS T1A B1A T2A B2A T3A B3A T1B B1B T2B B2B T3B B3B` |
| `vin_guard` | `VIN VDD VSS CLK EN GEN GSEL3 GSEL2 GSEL1 GSEL0 VREFG GFIRE` |
| `vref_div` | `VREF VSS VREF_LO VREF_G` |

### avfi_cell

The cell holds its flying capacitor, the seven switches and their drivers. Switch s is driven with
IN = (PAc & SELA_s) | (PBc & SELB_s), c being its class, and each driver decodes this itself. The
cell is drawn by `layout/avfi_cell.py`, and the models configuration simulates it extracted.

| switch | terminals | W (um) | driver | off gate | on gate |
|---|---|---|---|---|---|
| TP_P | T, VIN | 360 | `drv_rsbd_p` | VIN | VSS |
| TP_N | T, VIN | 140 | `drv_rsbd_n` nu 2.8, kb 2.4 | VSS | k(VIN + VDRV) |
| TO | T, VOUT | 100 | `drv_rsbd_n` nu 2.0, kb 2.0 | VSS | k(VOUT + VDRV) |
| BI | B, VIN | 140 | `drv_rsbd_n` nu 2.8, kb 2.4 | VSS | k(VIN + VDRV) |
| BO | B, VOUT | 120 | `drv_rsbd_n` nu 2.4, kb 2.0 | VSS | k(VOUT + VDRV) |
| BG | B, VSS | 140 | `drv_rsbd_ng` nu 2.8 | VSS | VDRV |
| BL | B, BNEXT | 120 | `drv_rsbd_n` nu 2.4, kb 2.0 | VSS | k(BNEXT + VDRV) |

hv switches use L 0.45 um (NMOS) and 0.4 um (PMOS) in fingers of 10 um. TP_P is sized for 4:3 at
VIN 1.7 V. Every NMOS gate rests at VSS, because T falls below VOUT in the discharge and at a
ratio change. TO is narrower than BO so that B dips less entering phase B, when the plate's excess
charge returns through BG. TP_P's n-well is on VIN. The flying capacitor is 16 `cap_cmim` units of
64.5 um square (99.8 pF typical), T on PLUS and B, with the substrate parasitic, on MINUS.

### Gate drivers

`drv_rsbd_dec` gives IN = (PA & SELA) | (PB & SELB) and INB from an AOI22 and an inverter on lv
devices. Each driver holds one, so a switch costs its driver and nothing more.

`drv_rsbd_n` drives TP_N, TO, BI, BO and BL, whose lower terminal moves between ratios and phases.
A level shifter takes IN to VDRV (x = not IN, xb = IN). The bootstrap capacitor CB (top tp, bottom
bt) is refreshed to VDRV while the switch is off and is put between SB and G while it is on, so
G = k(SB + VDRV) and follows SB. k = CB/(CB + Cg + Cp) is about 0.93.

| state | sequence |
|---|---|
| off | x at VDRV, xb at 0. tp refreshed to VDRV through mpt, bt at VSS through mpb, xg at VDRV, G at VSS through mcs and mpd |
| turn-on | inb falls, then x falls, then xb rises. mbs2 takes bt to SB, mxk takes xg to bt and mpg opens, so tp shares its charge with G. mbs, gated by G, then holds bt at SB |
| turn-off | inb rises and mpd2 starts pulling G down. xb falls, mxh takes xg to VDRV, x rises and mpd takes G to VSS while mpb takes bt to VSS |

G is cascoded to VSS on every path, because it reaches SB + 2 V (3.9 V for TP_N at VIN 1.8 V). A
VDD-only pull-down (mcs2, mpd2) and a VDD-gated bottom-plate hold (mpb2) keep G at VSS when VDRV is
absent. The parameter `nu` is the switch width in units of 50 um (about 90 fF of gate), and `kb` is
CB in pF a unit. Drivers are sized by `nu` and not by `m=`, because `m=` on a subcircuit instance
does not scale the `cap_cmim` inside it.

`drv_rsbd_ng` drives BG, whose lower terminal is always VSS. It needs no bootstrap: a VDRV level
shifter and two inverters give G at VSS or VDRV, and xok (gate INB) holds G at VSS with VDRV absent.

`drv_rsbd_p` drives TP_P, which runs only in buck, where VIN is its higher terminal. Its gate swings
from VIN (off) to VSS (on), so no device sees more than VIN. IN passes a VDD to VDRV shifter and a
VDRV to VIN shifter whose supply is SA (VIN). Stage 2's pull-down is driven by s = not xb1, which
rises on stage 1's fast edge at turn-off, so TP_P opens faster than it closes. A VDD-gated keeper
(xl2k) holds xb2 low with VDRV absent, so G starts at VIN and TP_P off at power-up.

### clkgen

`TOG` rising toggles the cell's phase flip-flop q. The phase is ph = q xor INIT (0 is phase A), so
`RST_B` low (q = 0) puts the cell in phase `INIT` with every enable low. Each phase has a NAND3
master EB (low while the phase runs) of its request, RST_B and the other phase's OK. P1 and P3 are
not EB, and P2 is a NOR of EB and EB delayed by an RC step, so the bottom-plate classes rise first.
OK comes from the other phase's P3 through 20 um of rppd into 44 fF, read falling by a skewed
inverter (NMOS 4u, PMOS 1u) near the NMOS threshold. That threshold is a larger part of VDD at
ss_cold, so the RC's share of the gap shrinks where the gates around it are slower.

### comparator

A StrongARM latch strobed on `CLK` rise, with a NOR set-reset latch. While CLK is low the outputs
and the pair's drains are precharged to VDD and no current flows. On the rise the tail discharges
the pair, and the cross-coupled pairs regenerate once the outputs are a PMOS threshold below VDD.

| inputs | outputs |
|---|---|
| INP > INN | outa falls, nofire rises, FIRE = 0 |
| INP < INN | outb falls, firei rises, FIRE = 1 |

`FIRE` is held in the latch until the next strobe resolves. `FIREP` is the same decision
return-to-zero: it rises when a strobe resolves "fire" and falls when CLK falls, and it clocks the
toggles, so a decision reaches the cells with no clock stage between. Both outputs of the latch dip
together before they separate, so each is read by a differential detector whose PMOS has its source
on one output and its gate on the other. The offset is untrimmed. The latch pair's mismatch reaches
the input at about 1.4 times because the input pair is in triode at regeneration, so the latch pair
is 10 um2 and the input pair 7.7 um2. Every device of a matched pair is its own instance. The input
pair and the NMOS latch pair should be drawn as common-centroid arrays with dummies.

### vdrv_pump

A cross-coupled voltage doubler makes VDRV = 2 VDD with no clamp, and a monitor runs it only while
VDRV is below its level. run = EN & lo, phi2 = !CLK & run, phi1 = not phi2. While phi1 is low, n1 is
charged to VDD through xn1, and while it is high n1 sits at 2 VDD and is delivered to VDRV through
xp1. C2 does the same in the other half period. A small unloaded doubler (a1, a2) drives the gates
of xn1 and xn2 to about 1.9 VDD from the first cycles. While stopped, the pump rests with phi1 high
and phi2 low, so every switch is off.

The monitor compares VDRV - VDD (xms) with VDD (xmr) through a 1:1 mirror. lvl rises once VDRV is
within about 40 to 170 mV of 2 VDD, depending on corner, and a quarter of the mirror current adds
about 110 mV of hysteresis. `RDY` rises the first time VDRV reaches the upper level and stays high
until EN falls. With EN low the monitor is off and VDRV decays by leakage. The flying capacitors
are 78.8 pF of MIM each, and the 100 pF store is hv NMOS gate under the MIM.

### pdown

The discharge uses hv NMOS pull-downs with gates at VDD level.

| input | action |
|---|---|
| DIS1 | grounds B1, B2, B3 of both copies, or T3 in place of B3 in copy a (b) while R34A (R34B) |
| DIS2 | grounds every T and B |
| both low | releases every plate |

R34A and R34B are set when the capacitors were charged in 3:4 and that copy's cell 3 was left in
phase B, where V_C3 = VOUT - VIN is negative. The sequencer runs DIS1 for 5 cycles, then DIS2 for 5.
The first-grounded pull-downs are 260 um and the second 160 um, so a plate grounded in step 1 stays
within 0.2 V of VSS while step 2 empties the capacitor through both in series.

The precharge path is a current-limited PMOS (mout, 700 um) from VIN to VOUT, on while
PRE & FIRE. Its reference is I = Vgs(m1)/R, about 40 uA, with m1 at 20 uA/um, where Vgs(m1) tracks
the rppd resistor over the corners. The follower m2 holds X at Vgs(m1) and the mirror m3, m4 forces
I(m1) = I(R). m6 (25 x m1) feeds the diode m5 with 1 mA, and mout is 7 x m5, about 7 mA. FIRE joins
mout's gate to the diode node through a transmission gate, or pulls it to VIN. The reference runs
for the whole of PRE and draws nothing when PRE is low. A start-up sink pulls Z while X is low. A
health check fires mout only while m4 delivers at least half of m3's current, so below VIN of about
1.45 V the path stays off and mout never conducts backwards. In the macro `FIRE` is the comparator's
latched FIRE while the stage is parked and FIREP & below while it runs (wake_seq's `pshort`).

### vin_guard

A switched divider of VIN (102 rhigh units in five sections of w 2 um, on while EN) has four taps. A
one-hot `GSEL` mux passes one tap to a `comparator` against `VREFG` = 0.6 VREF, strobed at CLK rises
while `GEN` is high. `GFIRE` = 1 when the tap is above VREFG. The comparator's input node has 1 pF,
equal to VREFG's, so each strobe's kick is common-mode. The node settles through the tap in about
80 ns. The trip points below are the vin_guard bench's at tt (`signoff sim signoff/scsupply.toml
vin_guard --corner tt`); the guard_mismatch bench gives each ceiling's spread over 30 mismatch
samples at tt.

| select | tap (units from VSS) | trips at VIN, tt | mismatch, mean less 3 sigma | use |
|---|---|---|---|---|
| GSEL3 | 38 | 1.761 V | 1.742 V | 3:4 ceiling |
| GSEL2 | 26 | 2.572 V | 2.541 V | 4:3 ceiling |
| GSEL1 | 19.88 | 3.371 V | 3.326 V | 2:1 ceiling |
| GSEL0 | 23 | 2.912 V | not run | 2:1 VIN-high, one cell a firing |

### vref_div

25 equal rhigh units of w 1 um from VREF to VSS give `VREF_LO` = 24/25 VREF (1.046 V, the in-band
threshold, decoupled by 8 pF) and `VREF_G` = 15/25 VREF (0.654 V, vin_guard's reference, 1 pF). The
divider draws 1 uA from VREF.

### Parents

`avfi_stage` holds copies a and b of the three-cell cascade and C_out (400 `cap_cmim` units, 2 nF).
Cell i of the logic is 1a, 2a, 3a for i = 0, 1, 2 and 1b, 2b, 3b for i = 3, 4, 5. The decode is
shared by position.

`scsupply` is the macro: the stage, six clkgens, the regulation comparator (VOUT against VREF), the
in-band comparator (VOUT against VREF_LO), vref_div, vin_guard, vdrv_pump, pdown and the logic. Its
pins are `VIN VOUT VDD VSS CLK VREF EN RATIO1 RATIO0 PGOOD`. The comparators are strobed only while
EN is high. VREF reaches the regulation comparator's input with no decoupling, so the strobes kick
it and the host must drive it from a low-impedance source. The logic runs in ngspice through
d_cosim with Icarus, behind bridges at VDD level of 10 ps in and 50 ps out, and its draw on VDD is a
behavioural estimate of 25 uA while EN is high. With EN low the logic is held in reset but CLK
still reaches its flip-flops; that draw is not simulated, and the top carries a 50 nA placeholder
for it.

## Logic

Every module is in `rtl/`, with `default_nettype none` and a 10 ps time precision. Nothing has
delays of its own.

### skip_ctrl

Inputs `clk rst_n ratio[1:0] fire firep vin_hi`, outputs `k_full phase[5:0] tog[5:0] init[5:0]` and
`sela1 selb1 sela2 selb2 sela3 selb3`. The toggles are tog = firep ? seg : 0, where the segment seg
is chosen on the CLK rise from the decisions before it. k is 1 after a skip and doubles on each
firing in a row, up to the ratio's bound.

| ratio | unit | k | start phases (init) |
|---|---|---|---|
| 2:1 | one cell, round robin over six | 1, 2, 4, 6, or 1 while `vin_hi` | neighbours opposite (101010) |
| 4:3, 3:4 | one cascade, a and b alternating | 1, 2 | b opposite a (111000) |

`k_full` is high when k is at its bound. `phase` holds each cell's last phase (the toggles since
the run started), kept after the stage stops, for pdown's discharge order.

### guard_ctrl

Inputs `clk en ratio[1:0] gfire`, outputs `gen gsel[3:0] over ok vin_hi hi_known`. It strobes
vin_guard once every four CLK periods and changes everything on CLK falls, so that `gen` and `gsel`
are steady around the strobe. After EN rises or the ratio changes it takes the fourth decision on
the ceiling tap. In 2:1 it then alternates the ceiling and VIN-high taps, taking the second decision
after a move to the VIN-high tap and the fourth after a move back. `over` and `vin_hi` are 1 until
decided. `ok` is a decision taken with VIN within the ceiling, and `hi_known` is high once VIN-high
has been decided in 2:1 (always in the other ratios).

### wake_seq

Inputs `clk en ratio[1:0] over guard_ok hi_known vdrv_rdy inband fire k_full ph3a ph3b`, outputs
`rst_n pre pshort dis1 dis2 pgood ratio_q[1:0] r34a r34b`. EN is the logic's reset and parks the
stage at once.

| state | stage | precharge | left |
|---|---|---|---|
| DIS1 | parked | whole period, up to VREF | after 5 cycles |
| DIS2 | parked | whole period | after 10 cycles |
| PUMP | parked | whole period | when `guard_ok` and `vdrv_rdy`, or after 50 cycles with `guard_ok` |
| RUN | running | FIREP & below | after 8 in-band strobes in a row, with `hi_known` |
| GOOD | running, PGOOD high | off | after 4 strobes below band in a row, or 16 firings in a row at full k |
| PARK | parked, no precharge | off | when RATIO is not 11 and `over` is low, through DIS1 |

A start begins in PUMP. A RATIO change while running, or the end of a park, restarts through DIS1.
EN low drops PGOOD and then runs DIS1 for 5 cycles and DIS2 for 5, once, and releases the plates.
`r34a` and `r34b` are set while the stage runs in 3:4 with that copy's cell 3 in phase B, and are
held until a discharge ends, whatever EN and RATIO do meanwhile.

### scsupply_ctrl

The three modules as one block for d_cosim, which passes at most 32 bits a port.

| port | bits |
|---|---|
| `in[8:0]` | clk en ratio[1] ratio[0] gfire below fire firep vdrv_rdy |
| `oa[29:0]` | tog[5:0] init[5:0] sela1 selb1 rst_n pre dis1 dis2 |
| `ob[27:0]` | sela2 selb2 sela3 selb3 |
| `oc[8:0]` | pgood r34a r34b gen gsel[3:0] pshort |

Each sel word is bl bg bo bi to tpn tpp from its most significant bit.
