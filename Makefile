PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONPATH := $(CURDIR)/python

.PHONY: all decks logic typical check test signoff layout gmid plots crossed model-mismatch touchstone clean
CORNER ?= tt
BLOCKS := switch pads amp bias drivers

all: decks logic typical

decks: bench/func_tt.sp bench/func.sp

bench/func_tt.sp bench/func.sp: python/snostep/funcdeck.py
	$(PYTHON) -m snostep.funcdeck --out bench

typical: decks logic
	$(SIGNOFF) sim signoff/snostep.toml func_tt --corner tt

check: test signoff

# control logic in the kit's standard cells, one netlist for the flow and the benches
LOGIC := build/logic
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

logic: $(LOGIC)/ctrl.spice

$(LOGIC)/ctrl.json $(LOGIC)/ctrl.v &: rtl/snostep_ctrl.sv flow/synth.tcl
	@mkdir -p $(LOGIC)
	TMPDIR=/tmp LOGIC_DIR=$(LOGIC) yosys -q -l $(LOGIC)/synth.log -c flow/synth.tcl

$(LOGIC)/ctrl.spice: $(LOGIC)/ctrl.json python/snostep/netlist.py
	$(PYTHON) -m snostep.netlist $< --kit $(KIT_CELLS) --name ctrl --top snostep_ctrl --out $@

test:
	$(PYTHON) -m pytest -q tests

# the drawn attenuator core and its extraction with wire, via and contact resistance
layout:
	$(PYTHON) layout/core.py
	$(PYTHON) layout/extract.py

# the configurations run side by side, each into its own log, which is printed once all have ended
signoff: decks layout logic
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

# a block bench at a named corner, for example make block-amp CORNER=ss_hot
block-%: logic
	$(PYTHON) -m snostep.blockbench $* --corner $(CORNER)

# every block bench at the crossed corners, outside CI
crossed: logic
	@set -e; for corner in $$($(PYTHON) -c 'from snostep import corners; print(*corners.named(corners.CROSSED))'); do \
		for block in $(BLOCKS); do $(PYTHON) -m snostep.blockbench $$block --corner $$corner; done; \
	done

# the model's resistor mismatch samples at typical and its Touchstone files of every state, outside CI
model-mismatch: logic
	$(PYTHON) -m snostep.modelruns mismatch --corner tt --samples 1000

touchstone: logic
	$(PYTHON) -m snostep.modelruns touchstone --corner tt

gmid:
	$(PYTHON) -m snostep.gmid --out build/gmid

# after a whole signoff run of signoff/snostep.toml
plots:
	$(PYTHON) -m snostep.plots --run build/signoff/snostep/spec --out doc/plots

clean:
	rm -rf build
