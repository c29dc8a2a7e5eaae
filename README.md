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
| benches/CHIP/*.sp | ngspice testbenches that signoff runs; clock.spice is their LO driver |
| benches/budget.toml | each chip's budget of planned device-points |
| signoff/CHIP.toml | sign-off configuration, including the locked signoff/CHIP.limits.toml |
| signoff/pending | what is not built or not met yet, printed by CI |
| tests/ | unit tests, tests/cases (own inputs), tests/fixtures (files from elsewhere), tests/faults (planted faults) |
| doc/ | design review, datasheets |

## CI

CI must end within 60 minutes on a machine that may have only 2 cores, and
simulation is most of its cost. A device-point is one device of the extracted
netlist over one transient time point, and costs about 22 to 27 us of CPU in
ngspice. Every testbench runs with KLU and an explicit maximum step, chosen by
halving it once at tt on the extracted cell, where the row figures moved by less
than 1 % (cbstep at 10 ps moved 4 % of its 0.29 %, so it runs at 5 ps). Each chip
has a budget of 125 M planned device-points in benches/budget.toml, and
tests/test_budget.py fails when the plan passes it. `python3 -m anapathsizer.budget sg13g2`
prints the plan: devices of the cell as the record fingers them plus the
testbench's own devices, time points of 1.15 x span over maximum step, and runs over
corners, samples and fault reruns.

| testbench | devices | planned points a run | runs | planned device-points | points a run | CPU s, three runs |
|---|---|---|---|---|---|---|
| vgs_on | 269 | 6958 | 3 | 5.6 M | 6875 to 6933 | 127 |
| stress | 269 | 11730 | 3 | 9.5 M | 11594 to 11692 | 221 |
| edges | 269 | 1840 | 3 | 1.5 M | 1827 to 1841 | 37 |
| cbstep | 269 | 4830 | 3 | 3.9 M | 4466 | 76 |
| cbstep under m3_width_cut | 251 | 4830 | 3 | 3.9 M (planned as 269 devices) | 4466 | 61 |
| SG13G2 | | | | 24.4 M of 125 M | | 522 |

The points and CPU seconds are those of .ci/run on a clean clone of commit
5d72472 (ngspice's transient analysis time of each run, added over the corners).
That CI run took 214 s of wall time, 202 s of it in `make test`.

