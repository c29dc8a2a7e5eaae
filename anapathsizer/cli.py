"""anapathsizer size|build|check-layout|datasheet SPEC"""

import argparse
import json
import sys
import tomllib
from importlib import metadata
from pathlib import Path

from . import characterise, check, kits, limits, netlist, record, sizing, spec
from . import datasheet as sheet
from . import equations as eq
from .layout import branches, centroid
from .layout import run as layout

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ("netlist", "gds", "lef")

STEPS = {
    "size": "read SPEC, characterise the kit at each corner into build/char/CHIP and write the sizing record "
            "sizing/CHIP.json (--out picks another folder)",
    "build": "read sizing/CHIP.json and write the netlists cells/CHIP/*.spice and benches/CHIP/sizing.spice, "
             "the layout build/gds/CHIP/*.gds and the LEF views/CHIP/*.lef (--view picks one)",
    "check": "hold each sizing equation, on the committed record and fresh tables, against ngspice and the "
             "testbenches on the extracted cell; writes doc/check/CHIP.md and the misses to signoff/pending",
    "check-layout": "read the drawn layout and print each path's centroid offset in the frontend, then check "
                    "the POR's guard ring and interdigitation once por is drawn",
    "datasheet": "read the last signoff run in build/signoff/CHIP and write doc/datasheets/CHIP.md "
                 "with its plots in doc/datasheets/CHIP/",
}


class StepError(ValueError):
    pass


def say(text):
    print(f"anapathsizer: {text}", flush=True)


def sizing_record(chip, spec_path):
    path = ROOT / "sizing" / f"{chip.name}.json"
    if not path.is_file():
        raise StepError(f"{chip.name}: no sizing record yet (sizing/{chip.name}.json); run "
                        f"`python3 -m anapathsizer size {spec_path}` first, which takes seconds")
    sized = record.read(path)
    if (sized.kit, sized.vdd, sized.f_lo) != (chip.kit, chip.vdd, chip.f_lo):
        raise spec.SpecError(f"{path.relative_to(ROOT)} was sized for {sized.kit} at {sized.vdd} V and {sized.f_lo:g} Hz, not for this spec")
    return path, sized


def size(arguments):
    chip = spec.read(arguments.spec)
    kit = kits.KITS[chip.kit]
    path, how = limits.ensure(chip, arguments.spec)
    notes = {"kept": "", "derived": ", derived from a spec and not locked",
             "written": f", derived from {arguments.spec} now and not locked"}
    say(f"{chip.name}: sized against {path.relative_to(ROOT)}{notes[how]}")
    paths = characterise.run(arguments.spec, jobs=arguments.jobs)
    tables = {path.stem: eq.Tables.read(path) for path in paths}
    missing = [name for name in sizing.CORNERS if name not in tables]
    if missing:
        raise StepError(f"{chip.name}: the characterisation wrote no table of {', '.join(missing)}")
    vbb = chip.vdd / 2
    bounds = sizing.Limits.of(chip, kit)
    design, predictions = sizing.choose_m0(tables, chip, bounds, vbb, kit.finger_um, lambda text: say(f"{chip.name}: {text}"))
    for line in sizing.report(design, predictions, chip, bounds):
        say(f"{chip.name}: {line}")
    named = ", ".join(f"build/char/{chip.name}/{name}.json" for name in sizing.CORNERS)
    data = sizing.record(chip, kit, design, predictions, vbb, tables["tt"].mim(), tables["tt"].ron_w("nmos", chip.vdd, 0.0),
                         named)
    target = Path(arguments.out or ROOT / "sizing") / f"{chip.name}.json"
    netlist.write_text(target, json.dumps(data, indent=2) + "\n")
    say(f"{chip.name}: wrote {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")
    configuration = limits.ensure_configuration(chip, {name: cell["ports"] for name, cell in data["cells"].items()})
    if configuration:
        say(f"{chip.name}: wrote {configuration.relative_to(ROOT)}, derived and not locked; it names no testbench, "
            f"so the rows that need one stay unmeasured until benches/{chip.name}/ holds them")
    return 0


def build(arguments):
    chip = spec.read(arguments.spec)
    path, sized = sizing_record(chip, arguments.spec)
    views = VIEWS if arguments.view == "all" else (arguments.view,)
    texts = {}
    if "netlist" in views:
        texts = {ROOT / "cells" / chip.name / f"{name}.spice": netlist.cell_text(sized, name) for name in sized.cells}
        texts[ROOT / "benches" / chip.name / "sizing.spice"] = netlist.bench_parameters(sized)

    # the layout first, so a failed drawing leaves the netlists as they were
    drawn = [view for view in views if view != "netlist"]
    if drawn:
        layout.build(sized, path, say, drawn)
    for target, text in texts.items():
        netlist.write_text(target, text)
        say(f"{chip.name}: wrote {target.relative_to(ROOT)}")
    return 0


def check_equations(arguments):
    check.run(arguments.spec, ROOT, arguments.jobs, say)
    return 0


def check_layout(arguments):
    chip = spec.read(arguments.spec)
    _, sized = sizing_record(chip, arguments.spec)

    # common centroid of the frontend
    failures = []
    gds = ROOT / "build" / "gds" / chip.name / "frontend.gds"
    if "frontend" not in sized.cells:
        failures.append(f"there is no frontend layout yet (no frontend cell in sizing/{chip.name}.json), so its "
                        "common centroid can't be checked")
    elif not gds.is_file():
        failures.append(f"there is no frontend layout at build/gds/{chip.name}/frontend.gds; run "
                        f"`make gds KIT={chip.name}` first")
    else:
        try:
            step = centroid.routing_pitch(kits.KITS[chip.kit].layout)
            rows = centroid.check(gds, "frontend", step)
        except centroid.CentroidError as error:
            failures.append(f"the frontend's common centroid can't be checked: {error}")
        else:
            print("\n".join(centroid.table(rows, step)), flush=True)
            failures += [f"the {row.part} centroid of path {row.path} is {row.offset:.3f} um from its array's "
                         f"centre, over the {step:g} um routing step" for row in rows if not row.passed]

        # each phase's two branches
        try:
            pitch, lengths = branches.read(gds.with_name("frontend.routes.json"))
            phases = branches.check(pitch, lengths)
        except branches.BranchError as error:
            failures.append(f"the frontend's phase branches can't be checked: {error}")
        else:
            print("\n" + "\n".join(branches.table(phases, pitch)), flush=True)
            failures += [f"{row.phase}'s branches differ by {row.difference:.2f} um, over the {pitch:g} um grid step"
                         for row in phases if not row.passed]
    for failure in failures:
        print(f"anapathsizer: {chip.name}: check-layout failed: {failure}", file=sys.stderr)

    # por, which this release does not draw yet: its check waits for the cell, and signoff/pending lists both
    if "por" in sized.cells:
        raise spec.SpecError(f"{chip.name}: the record holds a por cell, and check-layout has no guard ring check yet")
    say(f"{chip.name}: no por in sizing/{chip.name}.json yet, so its guard ring and interdigitation are not checked "
        f"(layout:{chip.name}:por on signoff/pending)")
    return 1 if failures else 0


def datasheet(arguments):
    chip = spec.read(arguments.spec)
    configuration = ROOT / "signoff" / f"{chip.name}.toml"
    if not configuration.is_file():
        raise StepError(f"{chip.name}: no signoff configuration yet (signoff/{chip.name}.toml); signoff/pending lists the work")
    folder = ROOT / "build" / "signoff" / chip.name
    if not (folder / "report.json").is_file():
        raise StepError(f"no signoff run in build/signoff/{chip.name}: run `make signoff KIT={chip.name}` first, it takes minutes")
    cells = tomllib.loads(configuration.read_text()).get("library", {}).get("cells", [])
    written = sheet.write(ROOT, chip.name, cells)
    for path in written:
        say(f"{chip.name}: wrote {path.relative_to(ROOT)} from build/signoff/{chip.name}")
    return 0


def version():
    try:
        return metadata.version("anapathsizer")
    except metadata.PackageNotFoundError:
        return "unknown (not installed; run pip install -e .)"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anapathsizer", description="Sizes a bootstrapped N-path mixer switch "
                                     "from a spec file and builds its netlists, layout and views. SPEC is a spec "
                                     "file such as specs/sg13g2.toml; CHIP is its chip.name.")
    parser.add_argument("--version", action="version", version=f"%(prog)s {version()}")
    steps = parser.add_subparsers(dest="step", required=True, metavar="STEP")
    actions = {"size": size, "build": build, "check": check_equations, "check-layout": check_layout, "datasheet": datasheet}
    for name, action in actions.items():
        step = steps.add_parser(name, help=STEPS[name], description=STEPS[name] + ".")
        step.add_argument("spec", metavar="SPEC", help="the chip's spec file, for example specs/sg13g2.toml")
        if name == "size":
            step.add_argument("--out", metavar="FOLDER", help="write the record here instead of sizing/")
        if name in ("size", "check"):
            step.add_argument("--jobs", type=int, default=1, metavar="N", help="ngspice runs side by side")
        if name == "build":
            step.add_argument("--view", choices=VIEWS + ("all",), default="all",
                              help="write only this view (default: all; gds and lef are drawn by one layout run)")
        step.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        return arguments.action(arguments)
    except (StepError, spec.SpecError, record.RecordError, layout.LayoutError, sheet.DatasheetError, limits.LimitsError,
            sizing.SizingError, characterise.CharacteriseError, eq.TableError, check.CheckError) as error:
        print(f"anapathsizer: {error}", file=sys.stderr)
        return 2
