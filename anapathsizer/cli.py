"""anapathsizer size|build|check-layout|datasheet SPEC"""

import argparse
import sys
import tomllib
from importlib import metadata
from pathlib import Path

from . import datasheet as sheet
from . import netlist, record, spec
from .layout import run as layout

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ("netlist", "gds", "lef")

STEPS = {
    "size": "read SPEC and check that the committed sizing record sizing/CHIP.json was made for it; "
            "writes nothing, because the sizing step is not built yet",
    "build": "read sizing/CHIP.json and write the netlists cells/CHIP/*.spice and benches/CHIP/sizing.spice, "
             "the layout build/gds/CHIP/*.gds and the LEF views/CHIP/*.lef (--view picks one)",
    "check-layout": "read the drawn layout and check the POR's guard ring and interdigitation "
                    "(fails in this release: the POR is not drawn yet)",
    "datasheet": "read the last signoff run in build/signoff/CHIP and write doc/datasheets/CHIP.md "
                 "with its plots in doc/datasheets/CHIP/",
}


class StepError(ValueError):
    pass


def say(text):
    print(f"anapathsizer: {text}", flush=True)


def sizing_record(chip):
    path = ROOT / "sizing" / f"{chip.name}.json"
    if not path.is_file():
        known = sorted(item.stem for item in (ROOT / "sizing").glob("*.json"))
        raise StepError(f"{chip.name}: no sizing record yet (sizing/{chip.name}.json). This release builds only from a "
                        f"committed record ({', '.join(f'sizing/{name}.json' for name in known) or 'none'}), because "
                        "the sizing step is not built yet; signoff/pending lists the work")
    sized = record.read(path)
    if (sized.kit, sized.vdd, sized.f_lo) != (chip.kit, chip.vdd, chip.f_lo):
        raise spec.SpecError(f"{path.relative_to(ROOT)} was sized for {sized.kit} at {sized.vdd} V and {sized.f_lo:g} Hz, not for this spec")
    return path, sized


def size(arguments):
    chip = spec.read(arguments.spec)
    path, _ = sizing_record(chip)
    say(f"{chip.name}: spec read; the sizing record {path.relative_to(ROOT)} holds starting sizes that no sizing step regenerates yet, kept as they are")
    return 0


def build(arguments):
    chip = spec.read(arguments.spec)
    path, sized = sizing_record(chip)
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


def check_layout(arguments):
    chip = spec.read(arguments.spec)
    _, sized = sizing_record(chip)
    if "por" not in sized.cells:
        print(f"anapathsizer: {chip.name}: check-layout failed: there is no por layout yet, so its guard ring and "
              "interdigitation can't be checked", file=sys.stderr)
        return 1
    raise spec.SpecError(f"{chip.name}: check-layout has no por check yet")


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
    actions = {"size": size, "build": build, "check-layout": check_layout, "datasheet": datasheet}
    for name, action in actions.items():
        step = steps.add_parser(name, help=STEPS[name], description=STEPS[name] + ".")
        step.add_argument("spec", metavar="SPEC", help="the chip's spec file, for example specs/sg13g2.toml")
        if name == "build":
            step.add_argument("--view", choices=VIEWS + ("all",), default="all",
                              help="write only this view (default: all; gds and lef are drawn by one layout run)")
        step.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        return arguments.action(arguments)
    except (StepError, spec.SpecError, record.RecordError, layout.LayoutError, sheet.DatasheetError) as error:
        print(f"anapathsizer: {error}", file=sys.stderr)
        return 2
