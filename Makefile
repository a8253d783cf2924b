PYTHON ?= python3
VARIANT ?= coarse
VARIANTS := coarse fine-trim
BUILD := build/$(VARIANT)
SOURCES := $(wildcard jestile/*.py jestile/layout/*.py)
CELLS := dac5 digimos5

.PHONY: all variants layout netlist check-ring signoff test clean

all: variants

# each variant is built and signed off in a make of its own
variants:
	status=0; for variant in $(VARIANTS); do $(MAKE) VARIANT=$$variant check-ring signoff || status=1; done; exit $$status

layout netlist: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)

$(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds $(BUILD)/netlist/$(cell).spice) &: configs/$(VARIANT).toml $(SOURCES)
	$(PYTHON) -m jestile build configs/$(VARIANT).toml --out $(BUILD)

check-ring: layout
	$(foreach cell,$(CELLS),$(PYTHON) -m jestile.layout.ring_check configs/$(VARIANT).toml $(BUILD)/gds/$(cell).gds --cell $(cell) &&) true

signoff: layout
	signoff run signoff/dac5.toml -D variant=$(VARIANT)

test:
	$(PYTHON) -m pytest -q -rxX

clean:
	rm -rf build spec
