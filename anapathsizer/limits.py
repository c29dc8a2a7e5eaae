"""Limits and sign-off configuration of a chip that has none, derived from its spec file."""

import dataclasses
import json
from pathlib import Path

from . import kits

ROOT = Path(__file__).resolve().parent.parent
DERIVED = "# Derived by anapathsizer from"


class LimitsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    cell: str
    unit: str
    low: float = None
    high: float = None
    extra: tuple = ()


def number(value):
    return f"{value:.6g}"


def rows(chip, rail):
    """The specification's rows in the chip's own terms."""
    edge_ps = 0.1e12 / chip.f_lo
    period_ns = 1e9 / chip.f_lo
    low, high = (share * chip.bb_bandwidth / 1e6 for share in (0.85, 1.15))
    request = chip.bb_bandwidth / 1e6
    trip_low, trip_high = chip.trip_rise
    return [
        Row("iip3_gain", "In-band IIP3 of the four-path front end above the conventional gate-biased switch "
            "(same M0, same bench, bias at its optimum)", "iip3.gain_db", "frontend", "dB", low=5),
        Row("vgs_on", "ON-state VGS of M0: largest deviation from its mid-swing value while VBB sweeps +-200 mV",
            "vgs_on.dev_pct", "bootsw", "%", high=10),
        Row("stress", f"Largest VGS, VGD or VDS of any device (nominal rail {number(rail)} V plus 10 %)",
            "stress.max_v", "bootsw", "V", high=round(1.1 * rail, 6)),
        Row("gate_rise", f"Gate of M0, 10-90 % rise time (10 % of the {number(period_ns)} ns LO period)",
            "edges.rise_ps", "bootsw", "ps", high=round(edge_ps, 6)),
        Row("gate_fall", f"Gate of M0, 90-10 % fall time (10 % of the {number(period_ns)} ns LO period)",
            "edges.fall_ps", "bootsw", "ps", high=round(edge_ps, 6)),
        Row("cb_settle", "C_B voltage error after a VBB step, four LO cycles later, as a share of the step",
            "cbstep.err_pct", "bootsw", "%", high=2),
        Row("bb_bandwidth", f"Baseband -3 dB bandwidth of the four-path front end (request {number(request)} MHz "
            "+-15 %)", "bw.f3db_mhz", "frontend", "MHz", low=round(low, 6), high=round(high, 6)),
        Row("por_trip", "POR rising trip, over a 30-run fixed-seed Monte Carlo", "por.trip_rise_v", "por", "V",
            low=trip_low, high=trip_high, extra=(("samples", "30"),)),
        Row("divider_phase", "Phases out of order after the POR releases the four-phase divider (first gate pulse "
            "must be phase 0, then 1, 2, 3)", "startup.phase_errors", "chip", "count", low=0, high=0),
        Row("iip3_abs", "Absolute in-band IIP3 of the bootstrapped four-path front end", "iip3.boot_dbm", "frontend",
            "dBm", low=10, extra=(("stretch", "true"),)),
        Row("noise_figure", f"Front-end noise figure at {number(0.2 * request)} MHz offset", "noise.nf_db", "frontend",
            "dB", extra=(("stretch", "true"), ("corners", '["tt"]'),
                         ("reason", '"a noise figure is quoted at the typical corner"'))),
        Row("path_current", "Supply current of one path with its drivers and its share of the divider, during the "
            "IIP3 run", "iip3.path_ua", "frontend", "uA", extra=(("stretch", "true"),)),
        Row("por_hysteresis", "POR rising minus falling (brown-out) trip", "por.hyst_mv", "por", "mV", low=30,
            extra=(("stretch", "true"),)),
        Row("por_quiescent", "POR supply current after release", "por.iq_ua", "por", "uA", high=2,
            extra=(("stretch", "true"),)),
        Row("por_trip_corners", "POR rising trip at every corner, without mismatch", "por.trip_rise_v", "por", "V",
            low=trip_low, high=trip_high, extra=(("stretch", "true"),)),
    ]


def derive(chip, spec_path):
    """The text of a limits file for a chip from its spec: the kit's corners at the chip's supply, and the rows."""
    kit = kits.KITS[chip.kit]
    if not kit.corners:
        raise LimitsError(f"{chip.name}: the kit {kit.name} has no reference corners, so no limits can be derived "
                          "for it")
    rail = min(kit.rail(chip.nmos), kit.rail(chip.pmos))
    lines = [f"{DERIVED} {spec_path}: not locked, and no reference chip's specification.",
             f"# The kit's corners at a supply of {number(chip.vdd)} V +-5 %, and the rows of the reference chips in "
             "this chip's own terms.",
             "# The planted faults are written for the reference chips only.",
             'kind = "analog"', f'kit = "{kit.signoff}"', ""]
    for corner in kit.corners:
        lines += ["[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                  f"vdd = {number(round(chip.vdd * corner.supply, 6))}", f"temp = {corner.temp}"]
        if corner.res:
            lines += [f'res = "{corner.res}"', f'cap = "{corner.cap}"']
        lines.append("")
    for row in rows(chip, rail):
        lines += ["[[spec]]", f'name = "{row.name}"', f'about = "{row.about}"', f'figure = "{row.figure}"',
                  f'cell = "{row.cell}"']
        if row.low is not None:
            lines.append(f"min = {number(row.low)}")
        if row.high is not None:
            lines.append(f"max = {number(row.high)}")
        lines.append(f'unit = "{row.unit}"')
        lines += [f"{key} = {value}" for key, value in row.extra]
        lines.append("")
    return "\n".join(lines)


def configuration(chip, cells):
    """The text of a sign-off configuration for a derived chip; cells maps each cell of the record to its ports."""
    name = chip.name
    lines = [f"{DERIVED} the sizing record of {name}: not locked.",
             f'include = "signoff/{name}.limits.toml"', f'name = "{name}"', "",
             "[library]", f"cells = {json.dumps(list(cells))}",
             f'layout = "build/gds/{name}/{{cell}}.gds"', f'schematic = "cells/{name}/{{cell}}.spice"',
             f'lef = ["views/{name}/{{cell}}.lef"]', 'parasitics = "rc"', "", "[spice]", 'options = "klu"', ""]
    for cell, ports in cells.items():
        lines += ["[[cell]]", f'name = "{cell}"', f'ports = "{" ".join(ports)}"', ""]
    return "\n".join(lines)


def is_derived(path):
    try:
        return Path(path).read_text().startswith(DERIVED)
    except OSError:
        return False


def ensure(chip, spec_path, root=ROOT):
    """The chip's limits file, written from its spec where there is none; returns (path, how), how being "kept" for
    a file that is not derived, "derived" for a derived one found, or "written"."""
    path = Path(root) / "signoff" / f"{chip.name}.limits.toml"
    if path.is_file():
        return path, "derived" if is_derived(path) else "kept"
    text = derive(chip, spec_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return path, "written"


def ensure_configuration(chip, cells, root=ROOT):
    """Writes the sign-off configuration of a derived chip that has none; returns its path, or None where nothing
    was written."""
    path = Path(root) / "signoff" / f"{chip.name}.toml"
    if path.is_file() or not is_derived(Path(root) / "signoff" / f"{chip.name}.limits.toml"):
        return None
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(configuration(chip, cells))
    temporary.replace(path)
    return path
