Design review
=============

Each finding of the design review is listed once, with the case that fails, its severity, the
fix or the reason there is none, the check that covers it and its state. Severity A is a binding
row, a rating or a figure that is wrong, B is a guard, a record or a budget, and C is lower. A row
of the sign-off named in the coverage column is a row of ``signoff/scsupply.toml`` or of its locked
limits. An open finding names its key in ``signoff/pending``, where its figures are kept.

The architecture
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 18 12

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
     - State
   * - DR-1
     - Decision, skip logic and toggles on one clock edge land each packet a full period late, so
       the next strobe fires again (ripple 120 to 175 mV at 2:1, VIN 2.6 V).
     - A
     - Strobe on CLK rise and toggle from FIREP with no clock stage between. Packets land within
       about 6 ns. Cells of 100 pF, VREF 1.09 V.
     - ``regulation_*``, ``ripple_2to1``, ``load_step_4to3``, ``strobe_to_gate``
     - met
   * - DR-2
     - Escalation that grows k on every firing gives three-cell packets on top of the droop
       (70 to 108 mV).
     - A
     - k is 1 after a skip and doubles only on firings in a row.
     - ``ripple_2to1``
     - met
   * - DR-3
     - 3:4 delivers different charge in its two phases, and an averaged budget reads the ripple low.
     - B
     - Per-phase packets in the budget and the model. Copies a and b run in opposite phases.
     - ``tests/test_avfi.py``, ``ripple_3to4``
     - open: ``scsupply:spec:ripple_3to4``
   * - DR-4
     - Overlap at the switch gates of up to 2.6 ns costs about 0.3 mW.
     - A
     - Break before make of at least 0.3 ns at the gates, bottom-plate switch first.
     - ``deadtime_*``, ``cell_deadtime``
     - met
   * - DR-5
     - Entering phase B the packet pulls B to -0.5 V through BG, forward-biasing junctions.
     - A
     - BG closes before TO and is sized for about half of TO's resistance. Plates stay at or above
       -0.3 V.
     - ``vnode_min_*``, ``cell_vnode_min``
     - met
   * - DR-6
     - A clamped VDRV sinks 1 to 3 mA, and at ss_cold leaves too little gate drive.
     - A
     - VDRV = 2 VDD unregulated, bootstrap capacitors at least 10x the gate, on level of at least
       1.8 V at ss_cold.
     - ``driver_on_level``, ``von_min_*``, ``efficiency_2to1``
     - open: ``scsupply:spec:driver_on_level``, ``scsupply:spec:von_min_2to1``,
       ``scsupply:spec:von_min_4to3``, ``scsupply:spec:von_min_3to4``
   * - DR-7
     - A fixed 1 us window misreads the input energy by about 4 points.
     - B
     - Window from firing to firing with the stored energy taken out. Cells start in alternating
       phases.
     - converter at two window lengths
     - not built yet: ``window_length_check``
   * - DR-8
     - In power-down 3.4 mm of hv width leaks 3.4 to 17 uA from VIN at ff_hot.
     - A
     - Release T and B after discharge so VIN-side devices sit at negative gate-source voltage.
       Park NMOS gates at VSS and PMOS gates at VIN.
     - ``powerdown_current``
     - met
   * - DR-9
     - Grounding T and B together puts B at -1.1 V.
     - A
     - B before T, and T3 first after 3:4 where that cell was left in phase B.
     - ``discharge_node_min``, ``discharge_after_park``, ``discharge_ratio_with_en``
     - met
   * - DR-10
     - 3:4 selected at VIN 3.3 V drives gates to 5.5 V, and 4:3 at 3.3 V pulls B3 to -0.85 V.
     - A
     - ``vin_guard`` parks the stage and drops PGOOD above the ratio's ceiling plus 0.1 V.
     - ``guard_over_*``, ``guard_park_*``
     - open, outside CI (``make guards``): ``guards_ci``
   * - DR-11
     - A ratio change restarts with no precharge and VOUT falls to 0.6 V. PGOOD stays high with
       VOUT low.
     - A
     - Precharge from the first cycle of any start. PGOOD falls on EN low, restart, OVER, 4 strobes
       below band or 16 firings at full k.
     - ``ratio_change_vout``, ``ratio_change_good``, sequencer bench
     - open, outside CI (``make guards``): ``guards_ci``, ``sequencer_flow``
   * - DR-12
     - About 36 whole-circuit runs take 40 to 60 min of simulation on 8 cores.
     - B
     - Every run starts at steady state by ``.ic``. Short windows.
     - CI wall time
     - open: ``ci_time``

Second review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 18 12

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
     - State
   * - Case 1
     - The precharge overdrives VOUT at VIN 3.3 V with no load.
     - A
     - Current-limited precharge (6 to 8 mA). While the stage runs it fires only below the
       in-band threshold and until the CLK fall.
     - ``precharge_current``, ``wakeup_peak_2to1`` (``make guards``)
     - met; the peak row outside CI: ``guards_ci``
   * - Case 2
     - PGOOD taken from skips stays low at 3:4, VIN 1.0 V, where the stage fires on many strobes.
     - B
     - PGOOD from a second comparator against 24/25 of VREF.
     - sequencer bench
     - not built yet: ``sequencer_flow``
   * - Case 3
     - The wake-up figure passes when the stage never starts.
     - A
     - ``t_settle_us`` stands only if VOUT stays in band and the run goes on 1 us after the
       precharge path is last off.
     - ``wakeup_4to3``, ``wakeup_3to4``
     - met

The whole circuit on transistors
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 18 12

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
     - State
   * - RV-1
     - Row points stop with "timestep too small" or fail a window-length rule, so rows have no
       figure.
     - A
     - xtrtol 7, abstol 1 nA, VOUT started 10 mV above VREF, a window of whole firing spans, the
       logic's time precision 10 ps.
     - every row has a figure at every corner
     - met in the ``.ci/run`` of c46c242 (no run stopped or void); the converter deck's reltol
       1e-3 mends RS-14's stop
   * - RV-2
     - Efficiency 45 to 58 % at 2:1. The drive takes 13.8 pJ a toggle against 6.
     - A
     - Lean drivers, gates parked at the switch's lower terminal, pump gated by a VDRV monitor.
     - ``efficiency_2to1``, ``cell_energy_toggle``
     - open: ``scsupply:spec:cell_energy_toggle``
   * - RV-3
     - A whole-circuit run takes 19 min, CI 60 min.
     - B
     - Lean drivers and decode, about 1,800 MOS, the drawn cell's fingers joined for simulation.
     - CI wall time, device count
     - open: ``ci_time``, ``device_count``
   * - RV-4
     - EN low resets the ratio and the discharge after 3:4 grounds B3 first, T3 at -0.6 V.
     - A
     - The ratio the capacitors hold is latched for each copy until a discharge ends.
     - ``discharge_after_park``, ``discharge_ratio_with_en``
     - met
   * - RV-5
     - Strobe kicks on the undecoupled in-band tap give false "below" decisions.
     - B
     - 8 pF on the tap.
     - ``inband_kick``, ``inband_decisions``, ``pgood_window_*``
     - met
   * - RV-6
     - VDRV sags in the circuit while the on level is signed off with an ideal VDRV.
     - A
     - The converter prints the lowest VDRV and on level. The pump is gated by its own monitor.
     - ``vdrv_min_*``, ``von_min_*``
     - open: ``scsupply:spec:von_min_2to1``, ``scsupply:spec:von_min_4to3``,
       ``scsupply:spec:von_min_3to4``
   * - RV-7
     - The load step comes just after a firing strobe, not the worst case.
     - B
     - The step comes 3 ns after a strobe that skipped.
     - ``load_step_4to3``
     - met
   * - RV-8
     - The converter scores VOUT held by the precharge path.
     - B
     - Failing values when PRE is on in the window, no held VOUT.
     - ``regulation_*``, ``pgood_window_*``
     - met
   * - RV-9
     - At 2:1, VIN 3.3 V one escalated firing lifts VOUT to 1.22 V.
     - A
     - k is 1 in 2:1 above VIN 2.9 V. Ripple rows at every regulation point.
     - ``ripple_2to1_span``, ``ripple_4to3``, ``ripple_3to4``
     - open: ``scsupply:spec:ripple_3to4``
   * - RV-10
     - 3.5 V across a parked switch at VIN 3.3 V, dead time 0.13 ns at ff_hot, strobe to gate
       8.4 ns at ss_cold.
     - A
     - Class order and clkgen gap, comparator tail. The switch voltage has no fix yet (RS-5).
     - ``vdev_*``, ``deadtime_*``, ``strobe_to_gate``
     - open: ``scsupply:spec:vdev_2to1``
   * - RV-11
     - A catch-all pending row hides new failures.
     - B
     - One pending row for each miss, with its figure.
     - ``signoff/pending``
     - met
   * - RV-12
     - Start-up below VIN 1.45 V runs on switching alone and no bench shows it.
     - B
     - A wake-up case at 3:4, VIN 1.0 V, 3 mA from zero.
     - ``wakeup_3to4`` (``make guards``, every corner)
     - outside CI: ``guards_ci``
   * - RV-13
     - VDD draws about 0.6 mA that does not follow the load.
     - A
     - The pump rests with every switch off and runs on its VDRV monitor.
     - ``noload_power_2to1``, ``pump_idle_power``
     - met

The lean drive, the corners and the drawn cell
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 18 12

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
     - State
   * - RS-1
     - No measurement code of the project has a test, so a factor of 2 or a swapped edge would pass.
     - A
     - Short pytest cases on synthetic raw files for each post script, ``spicepost.py``,
       ``gen_steady.py`` and ``merge_fingers.py``.
     - ``tests/test_measure.py`` in CI
     - met
   * - RS-2
     - Checks pass on a missing input (no tone on VIN, no qualifying strobe, a missing include,
       fewer than 42 switches).
     - A
     - Rows on the stimulus and on ``strobes``, a missing include fails, exactly 42 switches.
     - ``line_stimulus``, ``inband_strobes``, ``tests/test_measure.py``
     - met
   * - RS-3
     - Guards run at fewer corners or one way only, and DR-9's own case is judged by nothing.
     - B
     - Every corner, the change 2:1 to 4:3, a row on the 2:1 discharge.
     - ``wakeup_3to4``, ``discharge_*``, ``ratio_change_*``
     - open: the guards run outside CI (``guards_ci``), the discharge rows at ff_hot only
   * - RS-4
     - The line figure is taken over one period with no detrend, and its own spread exceeds the
       limit's margin.
     - A
     - Two periods or more, 0.3 us after PGOOD, fitted with offset and trend to VOUT averaged over
       each CLK period, with the floor of the same deck without the tone.
     - ``line_tone_2to1``, ``line_stimulus``; the floor by ``make line-floor``
     - met; the floor outside CI: ``line_floor_ci``
   * - RS-5
     - BI, off, sees 3.44 to 3.57 V at 2:1, VIN 3.3 V, and the switch figure takes no gate-to-bulk
       voltage.
     - A
     - Stack TP_N and BI, Vgb in the switch figure, the drivers' check at VIN 3.3 V.
     - ``vdev_2to1``, ``guard_park_vdev``, ``driver_vdev``
     - open: ``scsupply:spec:vdev_2to1``; ``guard_park_vdev`` outside CI: ``guards_ci``
   * - RS-6
     - VDRV steps above 2 VDD at the pump's first restart in the steady-state decks.
     - A
     - A static hold of the pump's rest state, its nodes set in the steady state, VDRV's stored
       energy out of the window.
     - ``converter.vdrv_over_mv``
     - not built yet
   * - RS-7
     - On level 1.67 to 1.79 V at ss_cold and 9.17 pJ a toggle against 7.
     - B
     - Charge G from VDRV before the bootstrap lifts, a tighter monitor, part of TP_P at high VIN.
     - ``von_min_*``, ``driver_on_level``, ``cell_energy_toggle``
     - open: ``scsupply:spec:driver_on_level``, ``scsupply:spec:cell_energy_toggle``
   * - RS-8
     - The logic's VDD draw is a 25 uA estimate where the kit's flip-flops alone take about 82 uA.
     - B
     - The stock flow's power and timing reports set the draw and the bridge delays. Until then the
       datasheet labels both as estimates.
     - the flow's figures
     - not built yet: ``sequencer_flow``
   * - RS-9
     - Records carry figures of the wrong run, states that contradict pending and history in
       product files.
     - B
     - The README and datasheet as reference manuals generated from one run, this table, design
       notes by block.
     - ``docs/gen_datasheet.py``
     - met
   * - RS-10
     - Two of the four planted faults are missing and the layout patch applies only with fuzz.
     - B
     - The logic fault, the model fault and a regenerated layout patch.
     - ``[[fault]]`` entries
     - model fault and layout patch met; the logic fault not built yet: ``fault_logic``
   * - RS-11
     - CI takes 65 min on 8 cores against 45.
     - B
     - A faster guard decision, shorter windows, fewer devices.
     - CI wall time
     - open: ``ci_time``
   * - RS-12
     - Benches drive VIN, VDD, CLK and EN from ideal sources.
     - C
     - A pin model with series R and L, CLK and EN through a kit buffer.
     - converter and line rows
     - not built yet
   * - RS-13
     - Blocks carry no wire-load estimates, and the precharge reference's start-up and stability
       are not judged.
     - C
     - Estimated wire loads, rows on start-up and loop phase margin.
     - ``precharge_start``, ``precharge_loop_pm``
     - start-up met; the loop and the wire loads not built yet:
       ``scsupply:spec:precharge_loop_pm``
   * - RS-14
     - ``make main`` stops at 4:3, VIN 1.8 V, tt with "timestep too small".
     - A
     - Both latches regenerated under 70 ps steps, and a failed Newton step there was retried down
       to the floor. The converter deck runs its transient at reltol 1e-3.
     - ``regulation_nominal_*`` at every corner, ``make main`` on a clean clone
     - met
   * - RS-15
     - On mismatched dies the OVER ceilings fall inside their spans (2:1 at 3.223 V, mean less
       3 sigma).
     - A
     - Divider sections w 2 um, vref_div units w 1 um, the 2:1 tap 0.6 % lower.
     - ``guard_over_*_mismatch``
     - met
   * - RS-16
     - A 3 mA sink at 4:3, VIN 1.7 V, ss_cold: every fourth strobe VOUT's valley reaches 1.0445 V,
       one cascade's packet falling short of the load.
     - A
     - Open: a regulation point 3.0, 4.0 or 5.9 mV above VREF cost ripple_3to4 or line_tone_2to1.
     - ``wakeup_4to3``, ``wakeup_valley_4to3``
     - open: ``scsupply:spec:wakeup_4to3``
   * - RS-17
     - The datasheet is silent on VREF's source, CLK in power-down and PGOOD above the band; stretch
       rows read not run.
     - B
     - Pin table, operating conditions and notes say them; stretch rows take the sign-off's state.
     - ``docs/datasheet.md``
     - met
