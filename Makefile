PYTHON ?= python3
VARIANT ?= coarse
VARIANTS := coarse fine-trim
BUILD := build/$(VARIANT)
SOURCES := $(wildcard jestile/*.py jestile/layout/*.py)
CELLS := dac5 digimos5
DRAWN := $(CELLS) $(addsuffix _wired,$(CELLS))
LADDERS ?= 20
SEED ?= 1
ARRAY := build/array
ROWS := row_digimos row_small row_coarse row_fine

.PHONY: all variants layout netlist views check-ring signoff array array-layout test clean

all: variants array

# each variant is built and signed off in a make of its own
variants:
	status=0; for variant in $(VARIANTS); do $(MAKE) VARIANT=$$variant check-ring signoff || status=1; done; exit $$status

layout netlist: $(foreach cell,$(DRAWN),$(BUILD)/gds/$(cell).gds)

$(foreach cell,$(DRAWN),$(BUILD)/gds/$(cell).gds $(BUILD)/netlist/$(cell).spice) &: configs/$(VARIANT).toml $(SOURCES)
	$(PYTHON) -m jestile build configs/$(VARIANT).toml --out $(BUILD)

# LEF abstracts by Magic; digimos5 is signed off with the coarse variant only
LEF_CELLS := dac5 $(if $(filter coarse,$(VARIANT)),digimos5)
views: layout
	$(foreach cell,$(LEF_CELLS),$(PYTHON) -m jestile.views.lef configs/$(VARIANT).toml $(BUILD)/gds/$(cell).gds --cell $(cell) --out $(BUILD)/lef/$(cell).lef &&) true

check-ring: layout
	$(foreach cell,$(CELLS),$(PYTHON) -m jestile.layout.ring_check configs/$(VARIANT).toml $(BUILD)/gds/$(cell).gds --cell $(cell) &&) true

signoff: layout views
	signoff run signoff/dac5.toml -D variant=$(VARIANT)

array-layout:
	$(PYTHON) -m jestile.study.array build --ladders $(LADDERS) --out $(ARRAY)

# the array experiment: rows drawn, checked in DRC and LVS, extracted and simulated; a new SEED is a new draw
array: array-layout
	signoff run signoff/array.toml --only drc,lvs,faults
	signoff extract signoff/array.toml $(ROWS)
	$(PYTHON) -m jestile.study.array run --ladders $(LADDERS) --seed $(SEED) --out $(ARRAY)/run-$(LADDERS)-$(SEED) \
		--report $(ARRAY)/report-$(LADDERS)-$(SEED).md

test:
	$(PYTHON) -m pytest -q -rxX

clean:
	rm -rf build spec
