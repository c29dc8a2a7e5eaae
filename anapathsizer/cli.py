"""anapathsizer size|build|check-layout|datasheet SPEC"""

import argparse
import sys
import tomllib
from pathlib import Path

from . import datasheet as sheet
from . import netlist, record, spec
from .layout import run as layout

ROOT = Path(__file__).resolve().parent.parent


def say(text):
    print(f"anapathsizer: {text}", flush=True)


def size(arguments):
    chip = spec.read(arguments.spec)
    path = ROOT / "sizing" / f"{chip.name}.json"
    sized = record.read(path)
    if (sized.kit, sized.vdd, sized.f_lo) != (chip.kit, chip.vdd, chip.f_lo):
        raise spec.SpecError(f"{path.relative_to(ROOT)} was sized for {sized.kit} at {sized.vdd} V and {sized.f_lo:g} Hz, not for this spec")
    say(f"{chip.name}: spec read; the sizing record {path.relative_to(ROOT)} holds starting sizes that no sizing step regenerates yet, kept as they are")
    return 0


def build(arguments):
    chip = spec.read(arguments.spec)
    path = ROOT / "sizing" / f"{chip.name}.json"
    sized = record.read(path)
    texts = {ROOT / "cells" / chip.name / f"{name}.spice": netlist.cell_text(sized, name) for name in sized.cells}
    texts[ROOT / "benches" / chip.name / "sizing.spice"] = netlist.bench_parameters(sized)

    # the layout first, so a failed drawing leaves the netlists as they were
    layout.build(sized, path, say)
    for target, text in texts.items():
        netlist.write_text(target, text)
        say(f"{chip.name}: wrote {target.relative_to(ROOT)}")
    return 0


def check_layout(arguments):
    chip = spec.read(arguments.spec)
    sized = record.read(ROOT / "sizing" / f"{chip.name}.json")
    if "por" not in sized.cells:
        print(f"anapathsizer: {chip.name}: check-layout failed: there is no por layout yet, so its guard ring and "
              "interdigitation can't be checked", file=sys.stderr)
        return 1
    raise spec.SpecError(f"{chip.name}: check-layout has no por check yet")


def datasheet(arguments):
    chip = spec.read(arguments.spec)
    configuration = tomllib.loads((ROOT / "signoff" / f"{chip.name}.toml").read_text())
    cells = configuration.get("library", {}).get("cells", [])
    target = ROOT / "doc" / "datasheets" / f"{chip.name}.md"
    netlist.write_text(target, sheet.render(ROOT, chip.name, cells))
    say(f"{chip.name}: wrote {target.relative_to(ROOT)} from build/signoff/{chip.name}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anapathsizer")
    steps = parser.add_subparsers(dest="step", required=True)
    for name, action in (("size", size), ("build", build), ("check-layout", check_layout), ("datasheet", datasheet)):
        step = steps.add_parser(name)
        step.add_argument("spec")
        step.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        return arguments.action(arguments)
    except (spec.SpecError, record.RecordError, layout.LayoutError, sheet.DatasheetError) as error:
        print(f"anapathsizer: {error}", file=sys.stderr)
        return 2
