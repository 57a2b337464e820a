# libscrationalsupply
#   make rtl       compile the logic for the analog simulation (d_cosim with Icarus)
#   make main      the main job: the converter at each ratio's nominal point, typical corner
#   make test      pytest, then the whole sign-off on each configuration in signoff/
#   make signoff   the whole sign-off only (needs make rtl)
#   make decode    write rtl/ratio_decode.svh again from model/avfi.py

PYTHON ?= python3
BUILD  := build
RTL    := rtl/scsupply_ctrl.sv rtl/wake_seq.sv rtl/skip_ctrl.sv
VVP    := $(BUILD)/rtl/scsupply_ctrl.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: rtl main test pytest signoff decode clean

rtl: $(VVP)

$(VVP): $(RTL) rtl/ratio_decode.svh
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -I rtl -o $@ $(RTL)

decode:
	$(PYTHON) model/gen_decode.py

# nominal points: 2:1 at VIN 2.6 V (the efficiency point), 4:3 at 1.8 V, 3:4 at 1.2 V; 3 mA
main: rtl
	signoff sim signoff/scsupply.toml converter --corner tt --at rsel=0 --at vin=2.6 --at iload=3e-3 --out $(BUILD)/main/2to1
	signoff sim signoff/scsupply.toml converter --corner tt --at rsel=1 --at vin=1.8 --at iload=3e-3 --out $(BUILD)/main/4to3
	signoff sim signoff/scsupply.toml converter --corner tt --at rsel=2 --at vin=1.2 --at iload=3e-3 --out $(BUILD)/main/3to4

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf $(BUILD)
