CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= locked
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := modrin_bias modrin_core modrin_amp modrin_boost

.PHONY: all bench blocks plots layout extracted lef antenna crossings datasheet datasheet-check model pytest signoff test clean
.NOTPARALLEL:

all: bench

# one sign-off bench at one corner, while designing
bench: extracted
	signoff sim signoff/modrin.toml $(BENCH) --corner $(CORNER)

# block testbenches, outside sign-off
blocks:
	@for deck in $(BLOCK_BENCHES); do \
	  echo "== $$deck at $(CORNER)"; \
	  scripts/kitsim $$deck $(CORNER) || exit 1; \
	done

# generated figures for the README: the locked run at tt and the drawn top
PYTHON_EXE ?= python3
plots: extracted
	signoff sim signoff/modrin.toml locked --corner tt --samples 0
	python3 python/modrin/plot_locked.py build/signoff/modrin.sim.locked/spec/locked/tt/locked.txt doc/locked_tt.png "Locked run at tt, extracted top"
	$(PYTHON_EXE) python/modrin/plot_layout.py build/layout/modrin.gds doc/layout_top.png

# GDS and .mag of every block, then the top, under build/layout
layout: $(addprefix layout-,$(LAYOUT_BLOCKS) modrin)

layout-%:
	@mkdir -p build/layout
	@echo "== layout/$*.tcl"
	@rm -f build/layout/$*.gds
	@$(MAGIC) layout/$*.tcl > build/layout/$*.log 2>&1 </dev/null || { tail -20 build/layout/$*.log; exit 1; }
	@test -s build/layout/$*.gds || { echo "no build/layout/$*.gds"; tail -20 build/layout/$*.log; exit 1; }

# Magic's extraction of the cells that signoff/modrin.toml simulates, with the fingers of each
# device joined into one instance as the schematic writes it. The block configurations extract,
# because the main one names the joined netlists.
EXTRACTED_CELLS := modrin modrin_bias modrin_core modrin_amp
extracted: layout
	signoff extract signoff/modrin_top.toml modrin
	signoff extract signoff/modrin_core.toml modrin_core modrin_bias
	signoff extract signoff/modrin_amp.toml modrin_amp
	@mkdir -p build/joined
	@for cell in $(EXTRACTED_CELLS); do \
	  python3 python/modrin/fingers.py build/extracted/$$cell.spice build/joined/$$cell.spice || exit 1; \
	done

# LEF abstract of the drawn top, for the level above
lef: layout
	@mkdir -p build/lef
	@echo "== layout/modrin_lef.tcl"
	@rm -f build/lef/modrin.lef
	@$(MAGIC) layout/modrin_lef.tcl > build/lef/modrin.log 2>&1 </dev/null || { tail -20 build/lef/modrin.log; exit 1; }
	@grep -q "^END LIBRARY" build/lef/modrin.lef 2>/dev/null || { echo "no complete build/lef/modrin.lef"; tail -20 build/lef/modrin.log; exit 1; }

# Magic's antenna check of the drawn top, which signoff does not make
antenna: layout
	python3 python/modrin/antenna.py modrin --layout build/layout --out build/antenna

# the model bench at one corner: fit, model against transistors, spur records
model: extracted
	signoff sim signoff/modrin.toml model --corner $(CORNER)

# doc/datasheet.md and its plots from the last recorded signoff run of signoff/modrin.toml
DATASHEET_RUN ?= signoff run signoff/modrin.toml in make test on commit $(shell git describe --always --dirty)
datasheet:
	python3 python/modrin/datasheet.py build/signoff/modrin --run "$(DATASHEET_RUN)" --output doc/datasheet.md

# outside CI: the quick benches at the crossings of the ranges, written to doc/crossings.md
crossings: layout
	-signoff run crossings/modrin_crossings.toml
	python3 python/modrin/crossings.py

pytest:
	python3 -m pytest -q tests

signoff: extracted lef
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# the datasheet generator on this run's own records, written under build/
datasheet-check:
	python3 python/modrin/datasheet.py build/signoff/modrin --run "this make test" --output build/datasheet/datasheet.md

test: pytest antenna signoff datasheet-check

clean:
	rm -rf build spec
