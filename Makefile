# libscrationalsupply
#   make rtl       compile the logic for the analog simulation (d_cosim with Icarus)
#   make main      the main job: the converter at each ratio's nominal point, typical corner
#   make test      pytest, then the whole sign-off on each configuration in signoff/
#   make signoff   the whole sign-off only (needs make rtl)
#   make decode    write rtl/ratio_decode.svh again from model/avfi.py
#   make layout    draw the rational cell: build/layout/avfi_cell.gds from layout/avfi_cell.py (KLayout)
#   make extracted the drawn cell extracted (signoff extract), its parallel fingers merged for simulation
#   make crossed   each block's shortest bench at the crossed corners (outside CI; docs/crossed-corners.md)
#   make sweep     the converter over VIN at every corner, 3 mA (outside CI; docs/sweep.md)
#   make line-floor the line bench with VIN flat at every corner (outside CI; docs/line-floor.md)
#   make guards    the whole-circuit guards kept out of CI for its time (docs/guards.md)
#   make datasheet docs/datasheet.md, the README's results and the plots from build/signoff (RUN="...")

PYTHON ?= python3
BUILD  := build
RTL    := rtl/scsupply_ctrl.sv rtl/wake_seq.sv rtl/skip_ctrl.sv rtl/guard_ctrl.sv
VVP    := $(BUILD)/rtl/scsupply_ctrl.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: rtl main test pytest signoff decode crossed sweep line-floor guards layout extracted datasheet clean

rtl: $(VVP)

$(VVP): $(RTL) rtl/ratio_decode.svh
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -I rtl -o $@ $(RTL)

decode:
	$(PYTHON) model/gen_decode.py

# nominal points: 2:1 at VIN 2.6 V (the efficiency point), 4:3 at 1.8 V, 3:4 at 1.2 V; 3 mA.
# Each point runs and prints its figure set (the deck's and its post script's figures, from the
# run's logs); signoff sim also judges every converter row at the point, rows of other points (no
# load, 2 mA) too, so its verdict is not the target's. The target fails at the end if a point gave
# no figure set (the run stopped or did not run).
MAIN_POINTS := 2to1:0:2.6 4to3:1:1.8 3to4:2:1.2
MAIN_FIGS := vout_avg_v|ripple_mv|eff_pct|p_in_uw|p_vin_uw|p_vdd_uw|vdrv_min_v|pgood_low_ns|window_us|vnode_min_v|vnode_max_v|vdev_max_v|deadtime_min_ns|von_min_v|t_strobe_gate_ns
main: rtl extracted
	@mkdir -p $(BUILD)/main; bad=""; for p in $(MAIN_POINTS); do n=$${p%%:*}; r=$${p#*:}; v=$${r#*:}; r=$${r%%:*}; \
	  echo "== main: converter, $$n, VIN $$v V, 3 mA, tt"; rm -rf $(BUILD)/main/$$n; \
	  signoff sim signoff/scsupply.toml converter --corner tt --at rsel=$$r --at vin=$$v --at iload=3e-3 \
	    --out $(BUILD)/main/$$n > $(BUILD)/main/$$n.log 2>&1; \
	  figs=$$(cat $(BUILD)/main/$$n/spec/converter/*/run.log $(BUILD)/main/$$n/spec/converter/*/post.log 2>/dev/null \
	    | grep -E "^($(MAIN_FIGS)) = " | sort -u); \
	  if echo "$$figs" | grep -q "^vout_avg_v = " && echo "$$figs" | grep -q "^von_min_v = "; then \
	    echo "$$figs" | sed 's/^/   /'; else echo "   no figure set: see $(BUILD)/main/$$n.log"; bad="$$bad $$n"; fi; done; \
	  if [ -n "$$bad" ]; then echo "main: no figure set at:$$bad (see $(BUILD)/main)"; exit 1; fi; \
	  echo "main: three figure sets (signoff sim's judgement of every converter row: $(BUILD)/main/*.log)"

pytest:
	$(PYTHON) -m pytest -q tests

# the smaller configurations run beside the models one, which sets the time; their logs follow it
SIDE_CONFIGS := $(filter-out signoff/scsupply.toml,$(CONFIGS))
signoff: rtl extracted
	@mkdir -p $(BUILD)/signoff-logs; rc=0; \
	  for c in $(SIDE_CONFIGS); do n=$$(basename $$c .toml); rm -f $(BUILD)/signoff-logs/$$n.rc; \
	    (signoff run $$c > $(BUILD)/signoff-logs/$$n.log 2>&1; echo $$? > $(BUILD)/signoff-logs/$$n.rc) & done; \
	  echo "== signoff run signoff/scsupply.toml"; signoff run signoff/scsupply.toml || rc=1; wait; \
	  for c in $(SIDE_CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	    cat $(BUILD)/signoff-logs/$$n.log; [ "$$(cat $(BUILD)/signoff-logs/$$n.rc 2>/dev/null)" = 0 ] || rc=1; done; \
	  exit $$rc

test: pytest signoff

# the drawn rational cell: the kit's PCells in KLayout, one at a time; the GDS is never committed
layout: $(BUILD)/layout/avfi_cell.gds

$(BUILD)/layout/avfi_cell.gds: layout/avfi_cell.py $(wildcard cells/*.spice)
	mkdir -p $(BUILD)/layout && rm -f $@
	PDK=ihp-sg13g2 KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/avfi_cell.py -rd out=$@

# the rational cell's extraction for the whole-circuit benches (signoff/scsupply.toml: extracted):
# signoff extract writes Magic's netlist of the drawn cell, one device a finger (369 in the cell);
# layout/merge_fingers.py joins the fingers that share terminals into one instance with m (189, the
# schematic's count), so each Newton step evaluates 1,134 devices in the six cells, not 2,214
EXTRACTED := $(BUILD)/extracted/avfi_cell.merged.spice
extracted: $(EXTRACTED)

$(EXTRACTED): $(BUILD)/layout/avfi_cell.gds layout/merge_fingers.py cells/avfi_cell.spice
	rm -f $(BUILD)/extracted/avfi_cell.spice $@
	PDK=ihp-sg13g2 signoff extract signoff/avfi_cell.toml avfi_cell
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/avfi_cell.spice $@

# crossed corners (signoff/crossed/crossed.toml): the leaf benches once at each crossing; not run by CI
CROSSED_BENCHES := drv_rsbd avfi_cell clkgen comparator vdrv_pump pdown vin_guard
CROSSED_CORNERS := ss_hot,ff_cold_lv,ff_hot_lv,ss_cold_pf,ff_hot_ps
# every bench runs, a failing one too; the target fails at the end if any did
crossed:
	@bad=""; for b in $(CROSSED_BENCHES); do echo "== crossed: $$b"; \
	  signoff sim signoff/crossed/crossed.toml $$b --corner $(CROSSED_CORNERS) --out $(BUILD)/crossed/$$b \
	    || bad="$$bad $$b"; done; \
	  if [ -n "$$bad" ]; then echo "crossed: failed:$$bad"; exit 1; fi

# after a sign-off run of each configuration into build/signoff (make test):
#   make datasheet RUN="command, commit, machine, wall time"
datasheet: $(BUILD)/layout/avfi_cell.gds
	@test -n "$(RUN)" || { echo 'datasheet: name the run: make datasheet RUN="command, commit, machine, wall time"'; exit 1; }
	$(PYTHON) docs/gen_datasheet.py $(BUILD)/signoff "$(RUN)"
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r docs/plots/plot_layout.py

# the converter over each ratio's span in 0.2 V steps, every corner, 3 mA; every point runs, and
# docs/sweep.md lists the points that gave no figure with their reason
SWEEP_POINTS := 3to4:2:1.0,1.2,1.4,1.6,1.7 4to3:1:1.7,1.9,2.1,2.3,2.5 2to1:0:2.5,2.7,2.9,3.1,3.3
sweep: rtl extracted
	@for p in $(SWEEP_POINTS); do n=$${p%%:*}; r=$${p#*:}; v=$${r#*:}; r=$${r%%:*}; \
	  echo "== sweep: converter, $$n, VIN $$v V, 3 mA, every corner"; rm -rf $(BUILD)/sweep/$$n; mkdir -p $(BUILD)/sweep; \
	  signoff sim signoff/scsupply.toml converter --corner tt,ss_cold,ff_hot --at rsel=$$r --at vin=$$v \
	    --at iload=3e-3 --out $(BUILD)/sweep/$$n > $(BUILD)/sweep/$$n.log 2>&1 || true; done
	$(PYTHON) docs/gen_sweep.py $(BUILD)/sweep "make sweep on commit $$(git rev-parse --short HEAD)"

# the line figure's floor: the line deck with VIN flat, every corner; the table signoff sim leaves
# becomes docs/line-floor.md, failures too
line-floor: rtl extracted
	@rm -rf $(BUILD)/line-floor; mkdir -p $(BUILD); \
	  signoff sim signoff/line_floor/line_floor.toml line --corner tt,ss_cold,ff_hot --at tone=0 \
	    --out $(BUILD)/line-floor > $(BUILD)/line-floor.log 2>&1; rc=$$?; \
	  { echo "<!-- written by make line-floor from signoff sim's table; do not edit -->"; \
	    echo "# Line figure floor"; echo; \
	    echo "The line bench (benches/line.sp, line_post.py) with VIN flat, 2:1, VIN 2.6 V, 3 mA: the 1 MHz"; \
	    echo "component that the fit reads from the skip ripple alone. Made by make line-floor on commit"; \
	    echo "$$(git rev-parse --short HEAD) (signoff sim exit status $$rc)."; echo; \
	    cat $(BUILD)/line-floor/spec/table.md; } > docs/line-floor.md; \
	  grep -E "^line|^row" $(BUILD)/line-floor.log; exit $$rc

# the guards of signoff/guards/guards.toml at every corner (the peak at ff_hot, as its row says);
# every run goes, a failing one too, and docs/guards.md gathers the tables signoff sim leaves
GUARD_RUNS := wakeup:rsel=2,vin=1.0,iload=3e-3:tt,ss_cold,ff_hot wakeup:rsel=0,vin=3.3,iload=0:ff_hot \
  guard_park::tt,ss_cold,ff_hot ratio_change::tt,ss_cold,ff_hot
guards: rtl extracted
	@rm -rf $(BUILD)/guards; mkdir -p $(BUILD)/guards; k=0; rc=0; \
	  { echo "<!-- written by make guards from signoff sim's tables; do not edit -->"; echo "# Guards outside CI"; echo; \
	    echo "Made by make guards on commit $$(git rev-parse --short HEAD)."; } > docs/guards.md; \
	  for g in $(GUARD_RUNS); do b=$${g%%:*}; r=$${g#*:}; at=$${r%%:*}; c=$${r#*:}; k=$$((k+1)); \
	    args=""; for a in $$(echo $$at | tr , ' '); do args="$$args --at $$a"; done; \
	    echo "== guards: $$b $$at at $$c"; \
	    signoff sim signoff/guards/guards.toml $$b --corner $$c $$args --out $(BUILD)/guards/$$k \
	      > $(BUILD)/guards/$$k.log 2>&1 || rc=1; grep -E "^row" $(BUILD)/guards/$$k.log; \
	    { echo; echo "## $$b $$at, $$c"; echo; cat $(BUILD)/guards/$$k/spec/table.md; } >> docs/guards.md; done; \
	  exit $$rc

clean:
	rm -rf $(BUILD)
