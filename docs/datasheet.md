<!-- written by docs/gen_datasheet.py (make datasheet) from a sign-off run; this copy holds its fixed text and no figures yet -->
# libscrationalsupply datasheet

libscrationalsupply is a fully integrated buck-boost switched-capacitor regulator macro on IHP
SG13G2. It supplies a 1.1 V core rail at 3 mA from any input between 1.0 and 3.3 V with no external
capacitor. Six algorithmic voltage-feed-in (AVFI) rational cells of 100 pF, in two cascades of three,
give the ratios 2:1, 4:3 and 3:4. A StrongARM comparator strobed at 50 MHz regulates by pulse
skipping, and the number of cells a firing toggles doubles on firings in a row. The output capacitor
of 2 nF is on chip. A guard parks the stage when VIN is above the selected ratio's span, and a
power-down network parks the switches and discharges the flying capacitors. The blocks and their
ports are described in docs/ports.md.

## Pins

| pin | direction | description |
|---|---|---|
| VIN | supply | input, 1.0 to 3.3 V |
| VOUT | output | regulated 1.1 V, 2 nF on chip |
| VDD | supply | always-on logic rail, 1.2 V +- 10 % |
| VSS | ground | |
| CLK | input | 50 MHz clock, VDD level, the comparator strobes on its rise |
| VREF | input | 1.09 V reference from the host |
| EN | input | high runs the macro. It must be low for at least one CLK rise after power-up, because the logic takes its reset from it |
| RATIO1, RATIO0 | input | ratio select, below |
| PGOOD | output | high while VOUT is in band |

## Ratios

| RATIO1 RATIO0 | ratio | VOUT ideal | VIN span |
|---|---|---|---|
| 00 | 2:1 buck | VIN/2 | 2.5 to 3.3 V |
| 01 | 4:3 buck | 3 VIN/4 | 1.7 to 2.5 V |
| 10 | 3:4 boost | 4 VIN/3 | 1.0 to 1.7 V |
| 11 | parked | | |

Above 2.9 V in 2:1 a firing toggles one cell, to bound the packet. A ratio change while running
restarts the stage through the discharge with the precharge path holding VOUT.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.0 | | 3.3 | V |
| VDD | 1.08 | 1.2 | 1.32 | V |
| load current | 0 | | 3 (4 in a step) | mA |
| CLK | | 50 | | MHz |
| VREF | | 1.09 | | V |
| temperature | -40 | | 85 | C |

Every figure is taken at the three corners below. VDD follows the corner.

| corner | process | VDD | temperature | resistors | MIM |
|---|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical | typical |
| ss_cold | slow | 1.08 V | -40 C | wcs | bcs |
| ff_hot | fast | 1.32 V | 85 C | bcs | wcs |

## Figures

No sign-off run of this revision has been read yet. `make datasheet RUN="..."` after `make test`
writes every row here with its condition, limit, value at each corner, state, source (model,
schematic or extraction) and bench, the drawn cell's checks, the model's sweep, and the plots
of efficiency and ripple against VIN, the load step and the wake-up.

![the drawn rational cell](plots/avfi_cell_layout.png)

## Estimates

The logic's draw on VDD is not simulated. The top carries a behavioural source of 25 uA while EN is
high and 50 nA while it is low, an estimate for about 55 flip-flops and 200 gates at 50 MHz, until the
stock flow's power report replaces it. The bridges between the logic and the circuit stand in for the
gates of the FIREP to TOG path with 10 ps in and 50 ps out, also until the flow's timing report. The
efficiency and no-load rows carry both estimates. ngspice devices are silent in transient, so the
comparator's noise enters the model as an estimate from .noise.
