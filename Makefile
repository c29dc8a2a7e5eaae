# anapathsizer: KIT= selects a reference chip (sg13g2 or sky130), SPEC= any chip's spec file
KIT ?= sg13g2
PYTHON ?= python3
SPEC ?= specs/$(KIT).toml
CHIP = $(shell $(PYTHON) -c 'import sys, tomllib; print(tomllib.load(open(sys.argv[1], "rb"))["chip"]["name"])' $(SPEC) 2>/dev/null)

.PHONY: all size gds netlist lef check check-layout signoff signoff-sg13g2 signoff-sky130 study test unit

all: size gds

# characterisation and sizing, into sizing/CHIP.json; a chip with no limits file gets one derived from its spec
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

# each sizing equation against ngspice and the testbenches; writes doc/check/CHIP.md and signoff/pending
check:
	$(PYTHON) -m anapathsizer check $(SPEC) --jobs 3

check-layout:
	$(PYTHON) -m anapathsizer check-layout $(SPEC)

signoff:
	@test -n "$(CHIP)" || { echo "make: $(SPEC) gives no chip.name"; exit 2; }
	signoff run signoff/$(CHIP).toml

# the reference chips' sign-offs, which `make test` runs side by side
signoff-sg13g2 signoff-sky130:
	signoff run signoff/$(@:signoff-%=%).toml

unit:
	$(PYTHON) -m pytest -q tests

# the idealised-driver study on both kits; writes doc/studies/ideal_drivers.md and its study: rows on signoff/pending
study:
	$(PYTHON) studies/ideal_drivers.py --jobs 2

# What CI runs. Each record is sized again into build/sizing, and signoff's rebuilt check holds the committed one
# to it. The two sign-offs run side by side, each printed whole once it ends, and both must pass.
test: unit study
	$(PYTHON) -m anapathsizer size specs/sg13g2.toml --out build/sizing --jobs 2
	$(PYTHON) -m anapathsizer size specs/sky130.toml --out build/sizing --jobs 2
	$(MAKE) gds KIT=sg13g2
	$(MAKE) gds KIT=sky130
	$(MAKE) -j2 --output-sync=target signoff-sg13g2 signoff-sky130
