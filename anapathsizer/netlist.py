"""Cell netlists and bench parameters from the sizing record, through jinja2 templates."""

import re
from pathlib import Path

import jinja2

from . import kits

def latches(*names):
    return [f"M{name}{device}" for name in names
            for device in ("TN", "TP", "NX", "NR", "PR", "PX", "KN", "FN", "KP", "FP", "IN", "IP", "JN", "JP")]


def gates(*names):
    return [f"{name}{device}" for name in names for device in ("NA", "NB", "PA", "PB")]


TITLES = {"bootsw": "one bootstrapped path of the four-path mixer",
          "bootsw_half": "one half of a bootstrapped path, with half of every device",
          "divider4": "four 25 % phases at f_LO from CK2X, held low while RSTN is low",
          "frontend": "four bootstrapped paths on divider4's phases, each baseband node with its C_BB and trim bank"}

GROUPS = {
    "bootsw": [
        ("LO buffer", ["MI1N", "MI1P", "MI2N", "MI2P"]),
        ("switch", ["M0"]),
        ("gate reset and boost", ["M1", "M2"]),
        ("bootstrap capacitor and its charger", ["CB", "M3"]),
        ("charger gate pump, driven by NOR(CLK, CK) so that CKA rises only after CK has fallen", ["MA1N", "MA2N", "MA1P", "MA2P", "CA", "M4"]),
    ],
    "divider4": [
        ("reset input, RST and RSB", ["MRN", "MRP", "MSN", "MSP"]),
        ("clock splitter, CKB through a pass gate to match CK's two inverters", ["MC1N", "MC1P", "MC2N", "MC2P", "MC3N", "MC3P", "MC4N", "MC4P"]),
        ("two-flop synchroniser of RSTN on the rising edge of CK2X, S1 and S3 reset by RST, S2 and S4 by RSB",
         latches("S1", "S2", "S3", "S4")),
        ("run enables, RE for P0 and P2 after a falling edge and RO for P1 and P3 after the next rising edge", latches("RE", "RO")),
        ("divide-by-2, DA open while CK is high and DB while it is low, DB's D held high by DG until RO rises",
         latches("DA", "DB") + gates("MDG")),
        ("phase clocks, GE = CKB and GO = CK while running, both high in reset", gates("MGE", "MGO")),
        ("phase selects, P0 = NOR(GE, DBV), P1 = NOR(GO, DAW), P2 = NOR(GE, DBW), P3 = NOR(GO, DAV)", gates("MN0", "MN1", "MN2", "MN3")),
        ("output stages, the LO driver of the bootsw testbenches", [f"MO{phase}{kind}{stage}" for phase in "0123" for stage in "12" for kind in "NP"]),
    ],
}

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def number(value):
    return f"{value:.6g}"


def device_lines(kit, record, device):
    lines = []
    for instance in device.instances():
        nets = " ".join(device.nets())
        unit = kit.length_suffix
        if device.type == "mim":
            lines.append(f"X{instance} {nets} {kit.mim} w={number(device.w)}{unit} l={number(device.l)}{unit}")
            continue
        model = kit.model(record.nmos if device.type == "nmos" else record.pmos)
        lines.append(f"X{instance} {nets} {model} w={number(device.w)}{unit} l={number(device.l)}{unit} "
                     f"{kit.fingers}={device.ng}")
    return lines


INSTANCE_GROUPS = {"frontend": "divider4, then the two halves of each path"}


def frontend_groups(cell):
    """C_BB of each half: the fixed part, then each trim unit with its switch."""
    groups = []
    for instance in cell.instances:
        name = instance.name[1:]
        if instance.cell == "bootsw_half":
            members = [device.name for device in cell.devices
                       if device.name == f"CBB{name}" or re.fullmatch(f"(CT|MT){name}[0-9]+", device.name)]
            groups.append((f"C_BB of half {name}, fixed and trim", members))
    return groups


GROUPS["bootsw_half"] = GROUPS["bootsw"]


def cell_text(record, name):
    kit = kits.KITS[record.kit]
    cell = record.cell(name)
    groups, placed = [], set()
    if cell.instances:
        lines = [f"{instance.name} {' '.join(instance.nets(record.cell(instance.cell).ports))} {instance.cell}"
                 for instance in cell.instances]
        groups.append({"label": INSTANCE_GROUPS.get(name, "cells"), "lines": lines})
    for label, names in GROUPS.get(name, []) + (frontend_groups(cell) if name == "frontend" else []):
        lines = [line for device in cell.devices if device.name in names for line in device_lines(kit, record, device)]
        placed.update(names)
        groups.append({"label": label, "lines": lines})
    if rest := [device for device in cell.devices if device.name not in placed]:
        groups.append({"label": "other devices", "lines": [line for device in rest for line in device_lines(kit, record, device)]})
    return TEMPLATES.get_template("cell.spice.j2").render(record=record, cell=cell, title=TITLES.get(name, name), groups=groups)


def bench_parameters(record):
    return TEMPLATES.get_template("sizing.spice.j2").render(record=record)


def write_text(path, text):
    """Write through a temporary file, so a failed step leaves the old file whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)
