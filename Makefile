# anapathsizer: KIT= selects the chip (sg13g2 or sky130)
KIT ?= sg13g2
PYTHON ?= python3
SPEC = specs/$(KIT).toml

.PHONY: all size gds netlist lef check-layout signoff test unit

all: size gds

size:
	$(PYTHON) -m anapathsizer size $(SPEC)

# Every view from the sizing record, no analysis. The planted faults patch the record and rebuild
# with `make gds`, so this target writes the netlists and the LEF with the GDS.
gds:
	$(PYTHON) -m anapathsizer build $(SPEC)

# one view alone
netlist:
	$(PYTHON) -m anapathsizer build $(SPEC) --view netlist

lef:
	$(PYTHON) -m anapathsizer build $(SPEC) --view lef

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
