# Design notes

Each design failure met so far, by block: the symptom with the bench, corner and figure that
showed it, the cause, and the fix. A failure that is still open says so and names its row in
`signoff/pending`.

## Model (model/avfi.py)

- The two-phase KVL solve was rank-deficient for the cascades, because link nodes had unknowns in
  both phases. A link node now has an unknown only in the phase where its link switch exists
  (caught by tests/test_avfi.py).
- With parallel chains (2:1 on three cells) a column of the KCL null space carried no output
  charge, because the null space mixed the chains. Each chain is solved on its own.
- With top plates that meet only VIN or VOUT, the cell realises (m+1):m, m:(m+1) and 1:2 but not
  4:1 or 1:4, which need a top plate at VSS. `switch_table` refuses the ratios the cell cannot
  switch.

## Model (model/sc_model.py, model/characterise.py)

- Symptom: in a clone whose path had capitals the model bench's converter run sat idle at ff_hot
  for 38 min, its log saying that the logic's compiled file, its path in lower case, could not be
  opened. Cause: the script wrote the logic's absolute path into d_cosim's arguments, and ngspice
  folds their case.
  Fix: the runner copies the compiled logic into the run folder and the deck names it from there,
  as signoff does for its own benches.
- Symptom: the first command bench's log gave signoff figures named signoff_corner, signoff_dir and
  so on. Cause: every `name = value` line of a command bench is read as a figure. Fix: the script
  prints only figures in that form, and its own messages start with "model:".
- Symptom: model_blocks stopped at the control run with "unknown subckt ... sg13g2_and2_1". Cause:
  the netlist that signoff gives a command bench holds only the cells its `cell` key lists, the
  kit's standard cells included. Fix: sg13g2_and2_1 is listed for model_blocks, and the top's three
  standard cells for model.
- Symptom: .noise of the whole comparator with CLK held high gave 2 to 3 mV rms at the input, with
  0.009 V/V from INP to the latch outputs. Cause: at the DC point the tail has long since pulled the
  pair's drains to 67 mV, so the pair sits in triode and the figure says nothing about a decision.
  Fix: the estimate takes the comparator's own pair and tail lines from the netlist, with the drains
  at VDD as at the start of a decision, and integrates the density to 1/t_decision (88 uV at tt). It
  is labelled an estimate wherever it is printed.
- Symptom: with the bottom plate's extracted 0.73 pF as the only plate loss, the model's terms gave
  about 71 % at 2:1, VIN 2.6 V, tt (worked by hand from the first block runs) against 68.0 % on the
  transistors. Cause: the cell draws 0.84 pC a toggle from VIN beyond half its output charge and
  TP_P's gate charge, which the bottom plate explains only in part (the drivers floating on T, the
  switches' junctions on T). Fix: the top plate's share is taken from the cell run's charge balance
  (1.7 pF at tt) and costs C dV_T^2 a cycle like the bottom plate's.
- Symptom: the drive energy a toggle came out 3.7 pJ at ss_cold and 4.8 pJ at tt, and the model's
  gap to the transistors was +4.1 points at ss_cold. Cause: the cell run loaded vdrv_pump with six
  cells toggling every 20 ns, which pulled VDRV 207 mV down over the window at ss_cold, so the
  storage capacitor paid for part of the drive and the window's pump energy depended on where the
  monitor's cycle fell. Fix: the pump in the cell run carries two cells (about the loop's rate at
  3 mA, VDRV stays in its band); the drive is the cell's VDRV charge, less what the idle drivers'
  bootstrap capacitors take as VDRV moves, at what the pump costs VDD a coulomb, from a 2 us run of
  the pump carrying that current beside an idle copy (3.29 V at tt, 4.26 V at ss_cold, against
  2 VDD for an ideal doubler). The gap is then -2.1 points at tt and +0.8 at ss_cold.
- Symptom: the model fired 87.5 M cell toggles a second at 2:1, VIN 2.6 V, tt, against 72.0 M in
  the converter run (TO and BO gate edges counted in its raw file), 34 against 41 pC a toggle, and
  its efficiency fell 3 points below the transistors' once the VDRV charge was counted at 2 VDD. Cause:
  the loop drained C_out alone between firings, but every cell stays on VOUT in its phase (100 pF
  each in 2:1), so VOUT droops 23 mV in a strobe period, not 30, and the firings come as 1, 2, 4
  cells and two skips. Fix: each unit holds g_p/2 on VOUT beside C_out; the model now gives 70.0 M
  toggles and the same 1-2-4 pattern.
- Symptom: the first planted fault (BO's bootstrap capacitor a tenth of its size) still gave
  65.2 % at ff_hot, and a tenth of drv_rsbd_n's own capacitor (w alone) 60.0 %, where the row must
  fail. Cause: at ff_hot, with VDRV highest and thresholds lowest, the weakened
  switches still turn on, so the packets shrink only a little. Fix: the planted slip is in the constant of drv_rsbd_n's capacitor side, typed the same
  in w and l (a hundredth of the area): 8.1 % at tt, 0.002 % at ss_cold (the cell moves next to
  nothing) and 49.6 % at ff_hot.
- Symptom: with the w-alone fault the bench exited non-zero at ss_cold ("no output current"), which is a
  crash and no catch. Cause: the cell moved no charge into VOUT and the capacitance fit refused it.
  Fix: a cell that moves no charge has no flying capacitance and an open fast limit, and the model
  then predicts no regulation.
- Symptom: a converter run and a block run ended with signal 15 at the same moment while other
  work shared the machine. Cause: outside the bench (both runs were healthy until then). The script
  treats it as a failed run and exits non-zero; the runs were repeated.

## avfi_cell and drivers

- The on level came out 0.5 V short when a plate arrived 0.3 V above its rail (drv_rsbd bench, tt).
  A cross-gated pair finds the lower terminal only when the terminals differ by more than a
  threshold. The on level is taken from SB, the switch's rail.
- After turn-off G sat 0.3 V above equal terminals and kicked L to 1.9 V, because holding G at L
  dumped the gate charge into a floating L. G parks at VSS through a cascoded pull-down.
- The drivers' leaf decks stopped with "timestep too small" at the operating point at ff_hot,
  because bootstrap nodes float at DC. The decks use `rshunt=1e12` and ramp VDRV from 0, which also
  removed a 3.7 V artefact in the first cycle.
- G stalled 3 ns after IN at ss_cold (on level 1.79 V), as the input buffer could not pass the gate
  charge through CB. The bootstrap was changed to the form below.
- The link switch BL reached only 1.72 V at ss_cold, because a refresh taken from SB could not
  follow BNEXT rising just before turn-on. CB is now precharged between VSS and VDRV while off and
  its bottom plate is put on SB while on, so G follows SB.
- TP_P turned off slower than on, since G came from the level shifter's slow edge. The output chain
  takes the fast edge.
- drv_rsbd_p's shifter took 5 ns at ss_cold, VIN 3.3 V, and kicked a node 0.5 V below VSS, with
  VDD-level pull-downs against 3.3 V loads. It has two stages, VDD to VDRV and VDRV to VIN.
- BG turned on late and B reached -0.33 V when one buffer stage scaled 9x loaded the shifter's slow
  edge. Tapered chains replaced it.
- With VDRV collapsing and IN low, G bootstrapped to about 2 V (drv_rsbd bench, copy dis). CB kept
  its charge, bt was pushed below VSS, xg followed VDRV down and mpg opened. A VDD-gated hold on bt
  (mpb2), a tie of xg to tp while G is low (mxh2) and a VDD-only pull-down of G fixed it.
- The bootstrap's bottom plate dipped to -0.6 V at ff_hot turn-on while it floated and fed the gate.
  G is lifted from VDRV before the plate moves. A variant gated by D put 3.4 V across the capacitor
  and was reverted.
- drv_rsbd_n's on level was 1.62 V at tt and VDRV drew 180 uA 15 ns after each turn-off. The refresh
  ran through a 0.5 um a unit bottom switch with a 7 ns time constant. mpb is 2 um and mpt 4 um a
  unit, for about 1.5 ns.
- TO's former driver parked its gate at VOUT, so TO conducted whenever T fell below VOUT less a
  threshold. In the discharge and at a 4:3 to 2:1 change it drained VOUT into the pull-downs (VOUT
  0.88 V, ratio_change, tt). TO moved to drv_rsbd_n with its gate at VSS, at 0.5 pJ more a toggle
  and a lower on level at ss_cold.
- The same driver rested its gate 0.3 V below VOUT and reached only 1.52 V at ss_cold, as its clamp
  turned on while CB still coupled the gate down. It was removed with the change above.
- The cell bench stopped at 140 ns on a VDRV source branch in a quiet stretch (tt), at a breakpoint
  reached with the default 5.2 ns maximum step. The deck caps the step at 0.1 ns.
- The cell's VDRV charge a toggle scattered from 0.06 to 4.8 pC, because the idle drivers' bootstrap
  capacitors (about 23 pF a cell) follow the pump's band. The post script takes the window to the
  moment VDRV is back at its start, or removes C dV.
- Net names `x` and `X` in one subcircuit were one node to ngspice, which folds case. The second was
  renamed `cbot`.
- B dipped to -0.33 V at VIN 3.3 V, ff_hot on the extracted cell (cell_vnode_min). As TO pulls T
  down entering phase B, the return current through BG lifts B below VSS by I R_BG. TO went from
  120 to 100 um and BG from 120 to 140 um, for -0.25 V.
- At 2:1, VIN 3.3 V, BI (off) sees VIN - B with B at -0.14 to -0.27 V, 3.44 to 3.57 V (converter,
  vdev_2to1). No switching order moves it, and BG four times wider would still leave about
  3.35 V. Open (`scsupply:spec:vdev_2to1`): BI stacked as two hv NMOS, or a lower 2:1 ceiling.
- At the same point the plate pair is kicked about 0.1 V above VIN at the A to B change, as BO opens
  with TP_P, and TP_P's stage-2 nodes are kicked about 0.2 V below VSS. Both add to the open
  switch-voltage row.
- On the extracted cell a toggle costs 8.7 to 9.2 pJ at tt against 7.0 on the schematic, and TOG to
  the last gate is 6.8 ns at ss_cold against 5.1. Each class enable line carries about 60 fF across
  the cell and the gate and bootstrap lines add about 1.4 pJ of VDRV charge. Open
  (`scsupply:spec:cell_energy_toggle`).
- Without wire estimates the schematic gave T 3.50 V and B -0.32 V at VIN 3.3 V, since the
  estimates' capacitance had taken part of the gates' kicks. The extracted cell gives T 3.32 V and B
  -0.28 V, and the models configuration simulates it.
- The on level at ss_cold is 1.67 to 1.79 V in the circuit, because G = k(SB + VDRV) with k about
  0.93 and VDRV near 2.0 V under firing. Open (`scsupply:spec:driver_on_level`, `von_min_*`). At the
  crossed corner ss_hot it falls to 1.25 V in the driver bench (`crossed_on_level`).
- guard_park at ss_cold counted 6 switch turn-ons and 3.434 V across a switch. Stage 2 of
  drv_rsbd_p has two stable states while VDRV is absent, and its 0.5 um park keeper could not beat
  the PMOS load, so the operating point started with TP_P on. The keeper is 4 um, 2.5 times the
  width needed at ss_cold and VIN 3.3 V. With VIN up before VDD the latch can still start either
  way, and no bench covers that order.
- The drawn cell's bench stopped at 80 ns with "timestep too small" at reltol 1e-3, and at 2e-3 with
  KLU (schematic, tt). The drawn cell's configuration runs at reltol 2e-4.
- The cell bench's post script stopped on the extracted cell, which is flat and has no driver
  instances. It reads either form and takes CB from the drawn capacitor between tp and bt.
- The cell bench's VDRV energy counted TO's bootstrap charge once TO had a drv_rsbd_n, because the
  stored-charge correction listed four drivers. TO was added.

## clkgen

- A clkgen from the kit's standard cells made the whole circuit 164 devices a cell heavier. It was
  rewritten in hand-drawn lv gates with a transmission-gate toggle flip-flop and RC delays of rppd
  into cap_cmim, 50 devices.
- A gap of 0.56 ns at ff_hot and a TOG-to-edge delay of 0.77 ns at ss_cold were met with a longer
  gap delay and a wider TOG path.
- A clkgen whose gap started from the phase's NAND3 master gave 0.68 ns in its bench but 0.23 ns of
  dead time at the gates (extracted cell, tt). In the cell each enable line carries 60 to 80 fF and
  falls about 0.4 ns after the master. The gap starts from the loaded enable itself.
- TOG to the first edge took 0.64 ns at tt with the flip-flop's minimum NOR and one mux driving
  5 um inputs. q and qb are 1u/2u and phb has a mux of its own, for 0.43 ns.
- The class step fell to 0.29 ns at ff_hot once the NOR inputs on the RC nodes were cut to 0.5 um,
  since the weaker NMOS moves the NOR's threshold up the falling ramp. The RC steps were lengthened.
- Dead time at the gates was 0.27 ns at ff_hot on the extracted cell, and later 0.244 ns at 3:4,
  VIN 1.0 V, ff_hot in the converter, which judges every turn-on at every VIN. The gap resistor went
  to 20 um.
- Bottom plates fell below -0.3 V at 4:3, VIN 2.5 V and 3:4, VIN 1.7 V (-0.32 to -0.43 V, converter).
  TO closed about 0.5 ns before BL, so a B held only by its link followed T down. The bottom-plate
  enables now rise together and the top-plate enable one RC step later. T then peaks 0.1 to 0.25 V
  higher in 4:3 and 3:4, as the linked plates ride between two top switches.
- Strobe to gate was 7.98 ns at 2:1, VIN 2.6 V, ss_cold against 7.5, while the dead time there was
  twice what ff_hot needs. The gap's RC was read rising at about 3/4 of VDD at ss_cold. The RC now
  hangs on PX3 falling and a skewed inverter reads it near the NMOS threshold, which shortens the gap
  at ss_cold only.

## comparator

- 5 mV of overdrive decided wrongly on the first strobe (comparator bench). A NAND latch loaded the
  two outputs unequally by its own state. Identical stages on both outputs feed a NOR latch.
- The offset sigma was 5.75 mV from a 4u/0.2u latch pair alone (comp_offset, tt). The input pair is
  in triode at regeneration, so the latch's mismatch reaches the input one to one or more. The latch
  pair is 10 um2 and the input pair 7.7 um2.
- A double-tail comparator had a preamp gain of about 2 and 9 mV from its latch at the same energy,
  as its preamp outputs fall into triode. It was not adopted.
- FIREP glitched on "no fire" strobes at ss_cold and reset FIRE. The winning output dips to about
  0.48 VDD before separating, against inverter thresholds near 0.45 VDD. Differential detectors
  read the outputs, and the bench fails if FIREP passes 0.1 VDD on a no-fire strobe.
- An 8u/0.13u PMOS latch raised sigma to 4.6 mV, because short-channel length mismatch raised its
  sensitivity. It is 8u/0.25u.
- The 3u tail that shortened strobe to gate at ss_cold moved the offset's mean -/+ 3 sigma from
  -11.6..10.8 mV to -15.8..14.0 mV, because the latch regenerates sooner and keeps more of the
  offset. It is within the 20 mV row.
- comp_offset lost samples to "timestep too small" at the clock buffer as the latch regenerated.
  With a step of about 1.5 regeneration time constants the latch's Newton matrix comes near
  singular, one update goes to NaN, and ngspice retries every smaller step from that guess. The
  bench caps the step at 20 ps. A free step had also read each offset 0.25 to 0.75 mV low.
- With the step capped, 30 samples took 50 core-minutes of CI. The ramp runs 1 mV a strobe over
  -/+ 24 mV, 44 s a sample.
- The in-band comparator is the same cell, so its untrimmed offset moves PGOOD's threshold of
  1.046 V to between about 1.035 and 1.057 V at mean -/+ 3 sigma. A valley alone does not clear
  PGOOD, which needs 4 low strobes in a row.

## vdrv_pump

- The pump drooped 157 mV and took 0.53 us to start at ss_cold with 40 pF and 150 um switches, since
  hv switches with 1.08 V of drive are about 25 kohm um. It has 79 pF flying capacitors and 600 and
  400 um switches.
- Clocked every cycle, the pump took 272 uW at tt with no load, as its gates and plates switch
  whatever the load. A VDRV monitor runs it only while VDRV is low.
- VDD drew about 0.6 mA that did not follow the load (converter, 2:1, tt). Stopped with both plates
  low, the pump turned all four switches partly on and bled VDRV into VDD (665 uA in its bench). It
  rests with phi1 high and phi2 low, under 1 uA.
- The pump could not hold VDRV under a six-cell firing in every period (1.77 V at ss_cold). The
  charging switches took their gate from the other flying node, which follows VDRV, and each burst
  fell on the store alone. A small unloaded doubler boosts their gates and the store is 100 pF.

## pdown

- The precharge reference stuck at a second operating point, X at 1.8 V and 13 mA at VIN 3.3 V
  (pdown, tt). The 2.4 um cascode m1c could sink less than m4 could source. m1c is 16 um.
- The precharge current moved 38 % over VIN (5.9 to 8.2 mA), with m4 in triode at VIN 1.7 V and
  channel-length modulation at 3.3 V. m2, m3 and m4 are wide and in weak inversion, with L 2 um for
  the mirror.
- 0.1 to 0.6 mA flowed from VIN with PRE low, since the parking devices were weaker than the loop
  and the health check's pull-up fed the reference's supply. A series switch cuts the reference's
  VIN feed and Z is parked at VIN.
- 0.57 uA leaked from VIN at ff_hot with everything off, through the 50 um lv mirror device m6 and
  its cascode. The cascode gates follow PRE.
- At the crossed corners the precharge current leaves 6 to 8 mA (8.4 to 9.8 mA at ss_cold_pf, under
  5 mA at ff_hot_ps), because I = Vgs(m1)/R cancels only when the MOS and rppd corners move
  together. Open (`crossed_precharge`).

## vin_guard and vref_div

- With its tap decoupled by 0.4 pF and the reference by 2 pF the guard comparator needed 10 to
  20 mV of overdrive (tt). Each strobe pulls about 37 fC from each input, and unequal capacitors
  make that a differential kick. Both inputs have 1 pF, and the logic waits for the tap to settle.
- The undecoupled 38 kohm in-band tap was kicked by 0.1 to 0.4 V a strobe, inside a 44 mV window.
  It has 8 pF, for a kick of about 7 mV.
- guard_park gives 3.302 V across a parked switch at every corner. A switch from VIN to a node at
  0 V, its gate at VSS, is kicked a few mV below VSS as VDRV starts, and any such switch sees exactly
  VIN. Open (`scsupply:spec:guard_park_vdev`).
- On mismatched dies the OVER ceilings fell inside their spans (guard_mismatch, 30 samples, tt):
  means 1.750, 2.557 and 3.339 V for 3:4, 4:3 and 2:1, sigma 13.8, 28.6 and 39.0 mV, mean less
  3 sigma 1.709, 2.471 and 3.223 V. The trip points had been set on the corners without mismatch,
  and the divider's w 0.5 um sections (the 3-unit ones about 1.5 um2) and vref_div's 6.75 um2 units
  carried most of the error, times VIN/VREFG = 2.7 to 5.1 at the comparator. The mean also sat 8 mV
  below the nominal 3.347 V at 2:1; the kit's rhigh mismatch section draws its number of sigmas as
  gauss(1, 1, 1), centred on one. Three attempts, each with the same bench and samples:
  w 2 um sections (16 times the area) with vref_div's units at w 1 um and four parallel copies of
  the comparator's matched devices gave sigma 4.4, 7.8 and 10.4 mV, but the larger strobe kick lifted
  4:3 to 2.596 V at ff_hot against 2.6 V. The same resistors with one comparator gave 6.2, 9.6 and
  13.2 mV and 3.305 V at 2:1, 5 mV of margin. Adopted: those resistors and the 2:1 tap at 19.88 in
  place of 20 units, for sigma 5.9, 9.6 and 12.8 mV, mean less 3 sigma 1.742, 2.541 and 3.326 V, and
  the corners at 3.365 to 3.371 V (vin_guard bench, tt, ss_cold, ff_hot).

## Logic (rtl/)

- After a firing at k = 4 in 2:1 the next firing would toggle nothing, because the doubling was
  computed in three bits and wrapped to 0. It is computed in four bits.
- The 2:1 round robin skipped cells when ptr + k overflowed three bits. The sum is four bits.
- A host that parked or changed RATIO with EN falling got B3 grounded before T3 after 3:4, because
  the 3:4 flag was read from the pins while EN was low. The flag is a register held until a
  discharge ends.
- With that flag one copy still pushed B3B to -0.58 V (powerdown, pdcase 1, tt), because copies a
  and b sit in opposite phases and a cell 3 left in phase A needs B3 first. skip_ctrl keeps each
  cell's phase and pdown takes one flag a copy.
- The logic never left its unknown state and VOUT collapsed (converter, tt), as the benches raised
  EN before the first CLK edge and the reset branch never ran. EN stays low through the first
  strobe, and an unknown output is driven as 0. The macro needs EN low for one CLK rise after
  power-up.
- The logic's outputs in ngspice did not match Icarus alone, because d_cosim with Icarus passes at
  most 32 bits a port and one output had 61. The outputs are three ports.
- Runs were voided by d_cosim's "time reversal in Icarus Shim VPI" (converter at 2:1, VIN 2.5 V, tt,
  and the ratio change at ff_hot). ngspice steps back a few ps after the logic has advanced, and the
  shim reports any step back of more than one tick. The time precision is 10 ps, and a step back of
  more than 10 ps would still be reported.
- At 2:1, VIN 2.5 V the precharge came back on in the converter's window, as VOUT sagged after PGOOD.
  Until vin_guard's VIN-high decision the stage fires one cell a strobe, short of 3 mA there. The
  VIN-high decision comes sooner and PGOOD waits for it (`hi_known`).
- The wake-up at 2:1, VIN 3.3 V, no load, ff_hot peaked at 1.171 V. One strobe fired both a cell
  and the precharge for a whole period. While the stage runs the precharge now fires only below the
  in-band threshold and until the CLK fall.
- A first form of that fix also shortened the parked precharge, and the ratio change then fell to
  0.977 V at tt. The parked states keep the whole-period firing up to VREF. Making the firing inside
  the logic stopped a run with "timestep too small", so the top makes it from the comparators'
  outputs with two unit gates.
- At ss_cold every NMOS driver's on level was 1.29 V in the converter, because the stage started on
  a time-out while VDRV was 1.5 V. wake_seq leaves its pump slot only on RDY (or after 1 us), and the
  steady-state decks start VDRV inside the pump's band.
- Two ways of bringing PGOOD sooner at 2:1 were tried and not taken. Holding the stage parked until
  the VIN-high decision raised the wake-up peak at 2:1, VIN 3.3 V, ff_hot to 1.253 V, and holding its
  toggles with the parked precharge raised it to 1.206 V. A start from empty capacitors must come
  while VOUT is low.
- The ratio change from 4:3 to 2:1 at VIN 2.5 V, 3 mA dips to 0.989 V at ff_hot, on the stage's first
  strobes after the restart. Open (`scsupply:spec:ratio_change_vout`). A second comparator on the
  VIN-high tap would give both guard decisions sooner.
- A restart at light load and high VIN lets the parked precharge fire a whole period from just under
  VREF, up to about 70 mV over it. No row covers it.

## Top and whole-circuit benches

- The converter deck's operating point failed with its floating flying-capacitor pairs. The sign-off
  options add `rshunt=1e12`, with which dynamic gmin stepping converges.
- With `uic`, VOUT started at 0 V although .ic set it, because cap_cmim has an internal node behind
  55 mohm that had no .ic. benches/gen_steady.py writes .ic for every unit's internal node.
- With `uic`, 4:3 and 3:4 stopped at the first time points as PMOS gates in the VIN domain started at
  0 V and fought the held plates. The decks use the operating point, not `uic`.
- One converter run at tt would have taken over an hour on 2,898 devices at reltol 1e-4, partly
  because ngspice lowers trtol to 1 when XSPICE devices are present. reltol is 2e-3 with KLU,
  xtrtol is set, and the clkgen was redrawn.
- A converter run wrote 1.3 GB of raw file. benches/probes.inc saves the supplies, the loop, the
  plates and the 42 switch gates.
- Whole-circuit runs stopped with "timestep too small" 0.5 to 3 ns after CLK rises, steps of 1e-21 s.
  With xtrtol 20 steps grow across switching edges until a regenerating node takes a near-singular
  Newton step. The decks use xtrtol 7. abstol 1 nA was tried first and only moved the stops.
- A steady-state run stopped at the first strobe at ff_hot, because VOUT = VREF by .ic gave the
  comparator a balanced latch to resolve. steady.inc starts VOUT 10 mV above VREF.
- At 3:4, VIN 1.0 V the converter's window started 0.2 V low. Only the precharge holds VOUT during
  the pump slot, and its health check keeps it off below VIN of about 1.45 V. The start on RDY and
  VDRV held in the steady decks removed the wait.
- A whole-circuit run spends 87 % of its time in the PSP model's evaluation, and Magic's extraction
  gives one instance a finger (369 in the cell against 189). `make extracted` joins the fingers, for
  24 % less time a run.
- The converter deck wrote a file named "half" and gave no PGOOD figure, because `<` in a `let` is a
  redirection. The decks use `lt` and `gt`.
- The converter printed figures from a run stopped at 0.69 us, since ngspice goes on with the control
  block after a stopped transient. Every deck quits when its last time point is short of the stop.
- The efficiency measure found no `p_out`, because the load switch's node was not among the saved
  vectors. It is saved.
- "vector exp is not available" in comparator_inband: `exp` is an ngspice function. The vector was
  renamed.
- The load step came 11.5 ns after a skipping strobe, not 3 ns, because the arming edge fell while the
  delayed CLK was high and clocked the step. The step is armed at 0.605 us.
- The powerdown bench read -0.469 V at ff_hot when its window caught a regulation toggle before EN
  fell. The window starts at the first change.
- The wake-up run at 3:4, VIN 1.0 V was voided when a band-crossing measure found nothing. The
  crossings are measured on vectors forced to cross at the run's end, and a forced crossing fails the
  figure.
- The no-load converter run gave no power, because its window ended at the run's last point, which a
  `find ... at` can overshoot. The window ends 1 ns before it.
- The window's VDD energy includes what the pump puts into VDRV's capacitance (about 200 pF), about
  1 point of efficiency at 2:1, VIN 2.6 V either way. The figure carries that uncertainty.
- The power-down current read 6.27 uA at ff_hot (limit 5), almost all from VDD: lv logic leakage at
  85 C. It reads about 2.3 uA since the deck starts with VDRV held, and the cause of that change was
  not examined.
- VDD draws 1.2 to 2.1 mW in the cascades (4:3, VIN 1.7 V and 3:4, VIN 1.0 V, tt) against 0.14 mW at
  2:1, VIN 3.3 V. Not yet examined.
- At 2:1 below VIN 2.9 V PGOOD comes 0.65 to 0.67 us after EN, after the converter window's latest
  start, and the window gave failing values. The window may open up to t_stop - 0.45 us, with t_stop
  1.2 us there.
- The converter at 4:3, VIN 1.8 V, tt stopped at 350.5 ns with "timestep too small" (step 6e-22 s,
  cause unrecorded), twice, 0.55 ns after a strobe. Every node saved around the stop showed both
  comparators' latches regenerating at about 5 V/ns, with accepted steps of 30 to 70 ps. Nothing at
  the logic's ports changed in that nanosecond, so no co-simulation breakpoint was involved. The
  same deck stopped at the same 350.548 ns without KLU and with itl4 100, and ran on with reltol
  1e-3, with xtrtol 3 and with a 0.1 ns step cap, which all keep the steps through the latch's
  regeneration near 20 ps. The step cut by eight at each retry down to the floor is ngspice's answer
  to a Newton step that fails at every size, as after a diverged iterate. The converter deck now
  sets reltol 1e-3 (ngspice's default) for its transient. It ran the point to its end with the same
  figures as a whole run at 1e-3 (VOUT 1.09278 V, 63.4 mV, 62.3 %). The run takes about 25 % more
  time (16.5 against 13.2 min of CPU at 2:1, VIN 2.6 V, tt), and chgtol 1e-15 cost more still. The
  other whole-circuit decks keep 2e-3 for CI time.
- The wake-up at 4:3, VIN 1.7 V, ss_cold passed with a conductance load (about 2.85 mA at the
  valley) but not with a 3 mA sink: every fourth strobe VOUT falls to 1.0445 V, to the run's end
  (1.0522 / 1.0602 V at tt / ff_hot). After a skip the first firing toggles one cascade, whose packet
  there is short of a period of the load, so VOUT is 5 mV lower at the next strobe, and that
  firing's valley comes 7 ns later, 33 mV under VREF. Open (`scsupply:spec:wakeup_4to3`). Three
  attempts raised the regulation point by a divider of VOUT at the regulation comparator (8 rhigh
  units in parallel from VOUT against 23, 46 or 34 in series to VSS, 4 pF across the upper section,
  VREF through the same 5.5 kohm with 4 pF to VSS), each run with signoff sim one corner a run:
  5.9 mV gave a valley of 1.0512 V at ss_cold but 195.7 mV of ripple at 3:4, VIN 1.7 V, ss_cold
  (listed 151.3 mV); 3.0 mV gave 1.0478 V and 195.2 mV. 4.0 mV gave 1.0485 V, 99.0 mV there and
  98.7 / 101.8 mV at tt / ff_hot, and in the .ci/run of its commit every row held except
  line_tone_2to1: 10.19 mV at tt against 10 (8.30 to 10.19 mV over the three corners, against 4.73 /
  5.63 / 2.93 mV without the divider). The ripple row's window (0.55 to 1.03 us) catches or misses
  the first firing of both cascades after the start: in 2.5 us runs at ss_cold each later 0.5 us
  window read 147.5 to 152.3 mV with any of the shifts and 148.7 to 151.3 mV without one. Not
  examined: why the tone doubled. One candidate is the taps' 23 ns recovery, which carries part of
  each strobe's decision-dependent kick into the next decision; a tap an order faster is the next
  attempt. A skewed input pair would shift the threshold by the overdrive's corner spread and move
  the comparator_offset row's mean (-15.8 to 14.0 mV at mean -/+ 3 sigma) by as much; it was not
  tried.

## Measurement code and the line bench (benches/*_post.py, spicepost.py)

- A run folder whose netlist included a file that was not there still gave switch figures, from
  the devices that were found. `spicepost.read_netlist` returned without a word on a missing
  include (and on a missing run.sp). It now fails the run, and follows `.inc` as well as
  `.include` (tests/test_measure.py).
- The switch figures of the converter and guard_park benches failed only when no power switch at
  all was found, so a cell that lost a switch, or a switch split over two instances, would have
  been judged on fewer than 42. `converter_post.power_switches` now requires each of the six cells
  to hold each of its seven switches exactly once, and guard_post uses it too.
- A raw file cut inside a value stopped `read_raw` with numpy's own error, and a header without
  its point count with a TypeError: failures, but without saying why. It now reads whole values
  only, checks the header's fields and the variable list, and fails with the reason.
- The line figure was the 1 MHz DFT of VOUT over one period (0.7 to 1.7 us), rectangular and
  without detrend, about 30 ns after PGOOD. On a synthetic VOUT with no tone at all, a 10 mV/us
  drift and 80 mV of 10 MHz skip ripple, it read 6.8 mV (tests/test_measure.py against the old
  script). The bench now runs to 3.05 us, and line_post.py averages VOUT over each CLK period and
  fits the 1 MHz tone with an offset and a linear trend over two tone periods, from the first CLK
  rise at least 0.3 us after PGOOD rises. PGOOD low or PRE high from 0.3 us before the window to
  its end, or no such window in the run, gives the failing value. The same synthetic VOUT now
  reads 0.06 mV.
- PGOOD does not rise at a fixed time, so the window follows it: at 2:1, VIN 2.6 V, tt it rose at
  0.49 us with the tone on and at 0.65 us with VIN flat (runs below), and the window started at
  0.81 and 0.97 us.
- Two periods leave the fit a finite selectivity (the rectangular window's sidelobes): a tone of
  equal size reads up to 9 % at 2 MHz, 3.5 % at 5 MHz and 2 % at 9 MHz. Irregular skipping has a
  true 1 MHz content, which no fit can tell from a line response: 80 mV of synthetic ripple with
  firings 5 or 6 strobes apart in a random order read 0.6 to 1.9 mV. The same deck with
  `tone = 0` gives this floor (row line_floor), and the stimulus itself is judged
  (line_stimulus, VIN's fitted tone 95 to 105 mV, printed only with the tone on).
- The 3.05 us run is longer than the old 1.7 us one: 40.6 min (tt) and 35.7 min (ff_hot) of wall
  time with two runs at once on a loaded machine, and the first ss_cold run reached the bench's
  45-minute time-out and gave no figure. The bench's `minutes` is now 75. With the floor row,
  CI runs the line deck twice at each corner, about 240 core-minutes in place of about 85.
- At 2:1, VIN 2.6 V, 3 mA (`signoff sim signoff/scsupply.toml line --corner C`, with
  `--at tone=0` for the floor at tt): tone 4.709 / 5.621 / 2.961 mV and floor 0.570 / 1.173 mV /
  not run (tt / ss_cold / ff_hot), VIN's fitted tone 100 mV at each. The old one-period DFT on the
  same raw files reads 3.851 / 10.136 / 7.170 mV, as the review found. PGOOD rose at 0.49 / 0.63 /
  0.49 us with the tone and 0.65 / 0.67 us without (tt / ss_cold). Moving the window's start in
  40 ns steps (six starts from 0.81 us) moves the figure over 4.04 to 5.14 mV at tt, 5.66 to
  7.61 mV at ss_cold and 2.96 to 5.06 mV at ff_hot, and the floor over 0.26 to 0.95 mV at tt and
  0.22 to 2.24 mV at ss_cold: the skip ripple's irregularity, of the order of the floor. The
  floor row's limit is 2 mV, a fifth of the line limit.

## Layout (layout/avfi_cell.py)

- Slt.c failed on Metal2 to Metal5 in BG's source column (38 x 34 um), since metal wider than 30 um
  outside MIM needs slits. A rail column wider than 28 um drops to its strap as two legs.
- CntB.a1 failed on the tie rings where two rings share a strip and their contact rows overlapped
  into non-square contacts. Ring contacts sit on a 0.4 um grid of the cell.
- TV1.a failed on vias 0.415 or 0.425 um wide in a split column, because each edge of an array
  centred on a half-grid point was snapped alone. The array's origin is snapped, then the vias.
- LVS found 3 bootstrap capacitors where the schematic has 6, as a 58 um capacitor over its strip
  overlapped the next strip's. The capacitors are stacked in a column of their own.
- LVS counted 105 nets against 104, because a driver named two nets `X` and `x`, one net in ngspice.
  The script reads net names in lower case.
- A script that stopped on its own check still left `make layout` passing, because `klayout -zz`
  returns 0 on SystemExit. The script raises ValueError and the recipe deletes the old GDS first.
