# anapathsizer

anapathsizer sizes a bootstrapped N-path mixer switch and the power-on reset that
wakes it, from one spec file per chip, and proves the sizing through layout, DRC,
LVS, R/C extraction and re-simulation over corners and mismatch. The reference
chips are SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V, 1 GHz LO) and SKY130
(nfet_01v8 and pfet_01v8 at 1.8 V, 500 MHz LO). The switch follows Section II of
"A 1-8 GHz, 190 MHz BB BW Mixer-First Receiver With Bootstrapped Mixer Switches
Achieving Over 16 dBm In-Band IIP3" (IEEE JSSC, 2025).

## Use

On a fresh machine:

    make          # sizes the default chip (specs/sg13g2.toml) and builds its netlists, GDS and views
    make test     # what CI runs: unit tests, the chip rebuilt from source, then `signoff run`

`KIT=sky130` selects the other chip. In this release only the SG13G2 chip is
built, so `make test` signs off SG13G2 alone; signoff/pending lists the SKY130
work. The steps behind `make` are

    python3 -m anapathsizer size SPEC           # reads the spec and the sizing record
    python3 -m anapathsizer build SPEC          # cells/CHIP/*.spice, benches/CHIP/sizing.spice, build/gds/CHIP/*.gds, views/CHIP/*.lef
    python3 -m anapathsizer datasheet SPEC      # doc/datasheets/CHIP.md from the last signoff run

and the Makefile has one target per view (size, gds, netlist, lef, check-layout,
signoff). A bad spec file gets one line naming the key and the reason, exit status 2,
and nothing written.

## What it needs

- Python 3.11 or newer with jinja2, numpy and pytest (`pip install -e ".[test]"`).
  The klayout package from PyPI is listed too; where it is not served, the `klayout`
  binary stands in, because the layout generators run inside `klayout -zz` and the
  tests read GDS through it.
- ngspice, KLayout, Magic and netgen on PATH, and the process kits ihp-sg13g2 and
  sky130A under `PDK_ROOT`.
- `signoff`, the machine's sign-off command, which runs the kit's DRC, LVS with
  Magic and netgen, R/C extraction and every row of the specification on the
  extracted netlists, and plants the listed faults. Only a run whose last line is
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
  on signoff/pending.

## Where things are

| path | contents |
|---|---|
| specs/CHIP.toml | spec files |
| sizing/CHIP.json | sizing record, the contract between analysis and build |
| anapathsizer/ | spec reader, kit facts, netlister, CLI; layout/ holds the generators run inside KLayout, measure/ the testbenches' post scripts |
| cells/CHIP/*.spice | cell netlists written from the record, the LVS schematics |
| views/CHIP/ | LEF views |
| benches/CHIP/*.sp | ngspice testbenches that signoff runs |
| signoff/CHIP.toml | sign-off configuration, including the locked signoff/CHIP.limits.toml |
| signoff/pending | what is not built or not met yet, printed by CI |
| tests/ | unit tests, tests/cases (own inputs), tests/fixtures (files from elsewhere), tests/faults (planted faults) |
| doc/ | design review, datasheets |
