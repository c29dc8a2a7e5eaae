# anapathsizer: KIT= selects the chip (sg13g2 or sky130)
KIT ?= sg13g2
PYTHON ?= python3
SPEC = specs/$(KIT).toml

.PHONY: all size gds netlist lef check-layout signoff test unit

all: size gds

size:
	$(PYTHON) -m anapathsizer size $(SPEC)

# netlists, bench parameters, GDS and LEF from the sizing record; no analysis
gds:
	$(PYTHON) -m anapathsizer build $(SPEC)

netlist lef: gds

check-layout:
	$(PYTHON) -m anapathsizer check-layout $(SPEC)

signoff:
	signoff run signoff/$(KIT).toml

unit:
	$(PYTHON) -m pytest -q tests

# what CI runs
test: unit
	$(MAKE) size KIT=sg13g2
	$(MAKE) gds KIT=sg13g2
	signoff run signoff/sg13g2.toml
