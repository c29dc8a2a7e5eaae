# anapathsizer

anapathsizer is meant to size a bootstrapped N-path mixer switch and the power-on
reset that wakes it, from one spec file per chip, and to prove the sizing through
layout, DRC, LVS, R/C extraction and re-simulation over corners and mismatch. The
reference chips are SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V, 1 GHz LO) and
SKY130 (nfet_01v8 and pfet_01v8 at 1.8 V, 500 MHz LO). The switch follows Section II
of "A 1-8 GHz, 190 MHz BB BW Mixer-First Receiver With Bootstrapped Mixer Switches
Achieving Over 16 dBm In-Band IIP3" (IEEE JSSC, 2025).

## What this release does

`make size` characterises the kit at the three corners of the specification (one
ngspice run each, into build/char/CHIP) and sizes the bootstrapped path (bootsw)
and C_BB from the equations in anapathsizer/equations.py, writing the sizing record
sizing/CHIP.json. M0 is the narrowest switch whose own share of the bandwidth ratio,
(R_S + Ron(ss_hot)) / (R_S + Ron(ff_cold)), is at most 1.05, because C_BB's trim is
to take up the MIM capacitor's spread over the corners. `make gds` builds the netlists, layout and LEF from the record,
and `signoff run` checks them through DRC, LVS, extraction and the bootsw rows of
the specification. `make check` holds each equation against ngspice and the
testbenches and writes doc/check/CHIP.md. On both chips bootsw is sized, drawn from
our own primitives and signed off (`make test` runs both). On SG13G2 the four-phase
divider divider4 is drawn and extracted too, and its testbench runs in `signoff run`
through a stretch row. The SG13G2 front end (frontend) is drawn and passes drc, lvs,
pex and lef: divider4, each path as two halves (bootsw_half, bootsw with half of every
device but the NOR's pull-downs) placed point-symmetric about the array's centre, and beside each half its share
of C_BB with a 4-bit trim bank. Its phases, trim bits and baseband links are drawn by
our own grid router (anapathsizer/layout/router.py). The front end's testbenches, the
SKY130 divider and front end, and the POR are listed in signoff/pending.

## Use

On a fresh machine, from the project's root:

    python3 -m pip install -e ".[test]"   # the Python packages; the tools are listed below
    make                                  # sizes specs/sg13g2.toml into sizing/sg13g2.json and builds every view
    make test                             # what CI runs: unit tests, the record sized again, the chip built, then `signoff run`

The Makefile has one target per step. `KIT=` selects a reference chip (sg13g2, the
default, or sky130), and `SPEC=` any chip's spec file:

| target | what it does |
|---|---|
| `make size` | characterises the kit into build/char/CHIP and writes sizing/CHIP.json from specs/CHIP.toml, in seconds. It prints each corner's predictions, the predicted bandwidth ratio between ff_cold and ss_hot and the centring error |
| `make gds` | writes every view from the record: cells/CHIP/*.spice, benches/CHIP/sizing.spice, build/gds/CHIP/*.gds and views/CHIP/*.lef. The planted faults rebuild through this target, so it always writes them all |
| `make netlist` | the netlists alone |
| `make lef` | the LEF views alone (the layout is drawn again, and its GDS is not kept) |
| `make check` | each equation on the committed record against a DC run of M0 and the vgs_on, edges and cbstep testbenches on the extracted cell; writes doc/check/CHIP.md and its misses to signoff/pending. It needs a clean working tree, because the table names its commit |
| `make check-layout` | prints each path's centroid offset from its array's centre in the frontend, for its M0 halves and its C_BB units, and fails above one routing grid step (0.5 um on SG13G2). It will also check the POR's guard ring and interdigitation once por is drawn; until then it says so. On SKY130, whose frontend is not drawn yet, it fails with that line |
| `make signoff` | `signoff run signoff/CHIP.toml`, every check and testbench. It takes a few minutes |

A chip of your own needs only its spec file, for example a copy of specs/sky130.toml
with another chip.name, LO and bandwidth. `make SPEC=specs/mine.toml` sizes and draws
it, and `make signoff SPEC=specs/mine.toml` signs it off. Its first sizing writes
signoff/mine.limits.toml from the spec (the kit's corners at its supply, and the rows
in its own terms: edges at 10 % of its LO period, bandwidth within +-15 % of its
request, stress at the kit's rail plus 10 %, the POR window of its spec), and the file
says that it is derived and not locked. After the record it writes signoff/mine.toml,
the sign-off configuration of its cells. That configuration names no testbench yet,
so drc, lvs, pex and lef judge the chip's layout and the rows that need a testbench
fail for want of one (signoff/pending, sizing:derived:benches).

Characterisation loads the models once per corner and runs every sweep in one
ngspice process. `python3 -m anapathsizer.characterise specs/sg13g2.toml --compare`
times that against one model load per sweep point, sampled on 20 points and scaled:
368 times faster on SG13G2 and 610 times on SKY130 on this machine at commit a0f80da.

The same steps are `python3 -m anapathsizer STEP SPEC` (`--help` lists them, and
`build --view` picks one view). After a `make signoff` whose inputs are committed,

    python3 -m anapathsizer datasheet specs/sg13g2.toml

writes doc/datasheets/sg13g2.md and its plots from that run. To rerun one testbench,
for example at tt,

    signoff sim signoff/sg13g2.toml edges --corner tt               # on the extracted layout
    signoff sim signoff/sg13g2.toml edges --corner tt --schematic   # on the netlist

which prints every figure the testbench prints. The decks in benches/ do not run
under plain ngspice, because signoff supplies the models, the corner and the cells.
A bad spec file, a missing sizing record or a missing signoff run gets one line naming
what is missing and what to run, exit status 2, and nothing written.

## What it needs

- Python 3.11 or newer with jinja2, numpy, matplotlib (the datasheet's plots) and pytest
  (`pip install -e ".[test]"`).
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
| sizing/CHIP.json | sizing record, generated by `make size`, the contract between analysis and build |
| anapathsizer/ | spec reader, kit facts, characterisation, equations, sizing, check, netlister, datasheet, CLI; layout/ holds the generators run inside KLayout, measure/ the testbenches' post scripts |
| cells/CHIP/*.spice | cell netlists written from the record, the LVS schematics |
| views/CHIP/ | LEF views: VDD and VSS are the Metal1 rails and the signal pins sit at the cell's edges; OBS covers the whole cell on every metal it draws, and TopMetal2 over the bootstrapped nets G and BOOST |
| benches/CHIP/*.sp | ngspice testbenches that signoff runs; clock.spice is their LO driver |
| benches/budget.toml | each chip's budget of planned device-points |
| signoff/CHIP.toml | sign-off configuration, including the locked signoff/CHIP.limits.toml |
| signoff/pending | what is not built or not met yet, printed by CI |
| tests/ | unit tests, tests/cases (own inputs), tests/fixtures (files from elsewhere), tests/faults (planted faults) |
| doc/ | design review, datasheets (generated) with their plots, and doc/datasheets/cells.toml, the cells' descriptions and pin functions |

## CI

CI must end within 60 minutes on a machine that may have only 2 cores, and
simulation is most of its cost. A device-point is one device of the extracted
netlist over one transient time point. Every testbench runs with KLU and an explicit
maximum step, chosen by halving it once at tt, where the row figures moved by less
than 1 %. benches/budget.toml gives each chip a budget of 125 M planned
device-points and 3250 CPU seconds, and the measured CPU per device-point of each
cell with the run that measured it. tests/test_budget.py fails when a plan passes
either. `python3 -m anapathsizer.budget sg13g2` prints the plan: devices of the cell
as the record fingers them (the faulted cell's for a fault run) plus the testbench's
own devices, time points of 1.15 x span over maximum step for every tran line of
every deck, runs over corners, samples and fault reruns, and CPU seconds. An ac line
counts its frequency points and one more for the operating point that it solves
first, at a cost of its own (ac_cost_us in benches/budget.toml).

| chip | testbench | devices | planned points a run | runs | planned device-points | planned CPU s | CPU s in CI, side by side |
|---|---|---|---|---|---|---|---|
| SG13G2 | vgs_on | 338 | 10437 | 3 | 10.6 M | 476 | 878 |
| SG13G2 | stress (stress.sp and hold.sp) | 338 | 13340 | 3 | 13.5 M | 609 | 1061 |
| SG13G2 | edges | 338 | 2760 | 3 | 2.8 M | 126 | 273 |
| SG13G2 | cbstep, and its rerun under m3_width_cut (320 devices) | 338 | 4830 | 6 | 9.5 M | 429 | 317 and the rerun |
| SG13G2 | divider | 252 | 13108 | 3 | 9.9 M | 466 | 848 |
| SG13G2 | nodes (AC, 9 analyses a run: 18 operating and frequency points) | 1748 | 18 | 3 | 0.09 M | 227 | not measured |
| SG13G2 | fe_stress | 1748 | 863 | 3 | 4.5 M | 208 | not measured |
| SG13G2 | all | | | | 51.0 M of 125 M | 2541 of 3250 | |
| SKY130 | vgs_on | 206 | 10437 | 3 | 6.5 M | 245 | 591 |
| SKY130 | stress (stress.sp and hold.sp) | 206 | 13340 | 3 | 8.2 M | 313 | 911 |
| SKY130 | edges | 206 | 5520 | 3 | 3.4 M | 130 | 270 |
| SKY130 | cbstep, and its rerun under m3_width_cut (197 devices) | 206 | 4830 | 6 | 5.8 M | 222 | 268 and the rerun |
| SKY130 | all | | | | 23.9 M of 125 M | 1030 of 3250 | |

The planned CPU uses the costs measured in the CI run of commit ea4b635, where the
two sign-offs ran one after the other (45 us a device-point on the SG13G2 bootsw, 43
on the SKY130 one, 47 on the R/C-extracted divider4 of an earlier run, 46 on the
R/C-extracted frontend of commit 196a0fb from fe_stress's three corners run side by side
with `signoff sim`),
and 2410 us an AC point of the R/C-extracted frontend, from the nodes testbench's run
decks of the signoff run of commit d2653d5 rerun at the three corners. `make test`
now runs the two sign-offs side by side, each printed whole once it ends, and the last
column is the ngspice transient time of the CI run of commit e48b8a0 on this 8-core
machine, added over the corners (vgs_on's, edges' and the divider's scaled to all of
their analyses). There the same runs cost about twice as much a device-point, 80 and
97 us, because the cores ran about twice as many simulations as they have.

| CI run | chips | install wall s | make test wall s | make test CPU s |
|---|---|---|---|---|
| commit 32d045e, before these repairs | one after the other | not recorded | 1218 | 3942 |
| commit ea4b635 | one after the other; the divider testbench ran out of its 10 minutes and gave no value | 14.6 | 1639 | 5536 |
| commit e48b8a0 | side by side | 16.9 | 1304 | 4845 |
| commit 19797da, with the frontend's layout, extraction and nodes testbench | side by side | 14.9 | 1991 | 5738 |

On 2 cores the 5738 CPU seconds of the last run would take at least 48 minutes of
wall time (an estimate; CI has not run on 2 cores). On this 8-core machine its
sg13g2 sign-off spent 856 s of wall time in pex and 1303 s in the testbenches, with
the SKY130 sign-off beside it.
