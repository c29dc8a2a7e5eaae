# anapathsizer: KIT= selects the chip (sg13g2 or sky130)
KIT ?= sg13g2
PYTHON ?= python3
SPEC = specs/$(KIT).toml

.PHONY: all size gds netlist lef check check-layout signoff study test unit

all: size gds

# characterisation and sizing, into sizing/$(KIT).json
size:
	$(PYTHON) -m anapathsizer size $(SPEC) --jobs 3

# Every view from the sizing record, no analysis. The planted faults patch the record and rebuild
# with `make gds`, so this target writes the netlists and the LEF with the GDS.
gds:
	$(PYTHON) -m anapathsizer build $(SPEC)

# one view alone
netlist:
	$(PYTHON) -m anapathsizer build $(SPEC) --view netlist

lef:
	$(PYTHON) -m anapathsizer build $(SPEC) --view lef

# each sizing equation against ngspice and the testbenches; writes doc/check/$(KIT).md and signoff/pending
check:
	$(PYTHON) -m anapathsizer check $(SPEC) --jobs 3

check-layout:
	$(PYTHON) -m anapathsizer check-layout $(SPEC)

signoff:
	signoff run signoff/$(KIT).toml

unit:
	$(PYTHON) -m pytest -q tests

# the idealised-driver study on both kits; writes doc/studies/ideal_drivers.md and its study: rows on signoff/pending
study:
	$(PYTHON) studies/ideal_drivers.py --jobs 2

# What CI runs. Each record is sized again into build/sizing, and signoff's rebuilt check holds the committed one
# to it.
test: unit study
	$(PYTHON) -m anapathsizer size specs/sg13g2.toml --out build/sizing --jobs 2
	$(PYTHON) -m anapathsizer size specs/sky130.toml --out build/sizing --jobs 2
	$(MAKE) gds KIT=sg13g2
	$(MAKE) gds KIT=sky130
	signoff run signoff/sg13g2.toml
	signoff run signoff/sky130.toml
