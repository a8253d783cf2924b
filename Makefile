PYTHON ?= python3
BUILD := build
SOURCES := $(wildcard jestile/*.py jestile/layout/*.py)
CELLS := dac5 digimos5

.PHONY: all layout netlist check-ring signoff test clean

all: check-ring signoff

layout netlist: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)

$(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds $(BUILD)/netlist/$(cell).spice) &: configs/coarse.toml $(SOURCES)
	$(PYTHON) -m jestile build configs/coarse.toml --out $(BUILD)

check-ring: layout
	$(foreach cell,$(CELLS),$(PYTHON) -m jestile.layout.ring_check configs/coarse.toml $(BUILD)/gds/$(cell).gds --cell $(cell) &&) true

signoff: layout
	signoff run signoff/dac5.toml

test:
	$(PYTHON) -m pytest -q -rxX

clean:
	rm -rf $(BUILD) spec
