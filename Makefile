PYTHON ?= python3
BUILD := build
SOURCES := $(wildcard jestile/*.py jestile/layout/*.py)

.PHONY: all layout netlist check-ring signoff test clean

all: check-ring signoff

layout netlist: $(BUILD)/gds/digimos5.gds

$(BUILD)/gds/digimos5.gds $(BUILD)/netlist/digimos5.spice &: configs/coarse.toml $(SOURCES)
	$(PYTHON) -m jestile build configs/coarse.toml --out $(BUILD)

check-ring: layout
	$(PYTHON) -m jestile.layout.ring_check configs/coarse.toml $(BUILD)/gds/digimos5.gds

signoff: layout
	signoff run signoff/dac5.toml

test:
	$(PYTHON) -m pytest -q -rxX

clean:
	rm -rf $(BUILD) spec
