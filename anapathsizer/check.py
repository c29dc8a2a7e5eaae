"""Holds each equation's prediction for the committed sizing record against ngspice, and lists misses on signoff/pending."""

import dataclasses
import datetime
import re
import shutil
import subprocess
from pathlib import Path

from . import characterise, kits, record, sizing, spec
from . import equations as eq

MISS = 0.20
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class CheckError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Comparison:
    quantity: str
    corner: str
    predicted: float
    simulated: float
    unit: str
    source: str

    @property
    def error(self):
        """(predicted - simulated) / simulated"""
        return (self.predicted - self.simulated) / self.simulated

    @property
    def missed(self):
        return abs(self.error) > MISS


def compare(quantity, corner, predicted, simulated, unit, source):
    for name, value in (("prediction", predicted), ("simulated value", simulated)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value or abs(value) == float("inf"):
            raise CheckError(f"{quantity} at {corner}: the {name} is {value!r}, not a number")
    if simulated == 0:
        raise CheckError(f"{quantity} at {corner}: the simulated value is 0, so no error can be taken")
    return Comparison(quantity, corner, float(predicted), float(simulated), unit, source)


def figures(text, wanted, source):
    """The `name = value` lines of a run's output; every wanted name must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CheckError(f"{source}: the line '{line.strip()}' can't be read") from None
        if name in found and name in wanted:
            raise CheckError(f"{source}: {name} is printed twice")
        found[name] = number
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CheckError(f"{source}: no {', '.join(missing)} in its output")
    return {name: found[name] for name in wanted}


def table(comparisons):
    lines = ["| quantity | corner | predicted | ngspice | unit | error | compared with |", "|---|---|---|---|---|---|---|"]
    for item in comparisons:
        mark = " (miss)" if item.missed else ""
        lines.append(f"| {item.quantity} | {item.corner} | {item.predicted:.4g} | {item.simulated:.4g} | {item.unit} | "
                     f"{item.error * 100:+.1f} %{mark} | {item.source} |")
    return "\n".join(lines)


def pending_rows(chip, comparisons, waiting):
    """Rows for signoff/pending: each miss with both numbers, and each quantity that has nothing to compare with yet."""
    misses = {}
    for item in comparisons:
        if item.missed:
            misses.setdefault(item.quantity, []).append(
                f"the equation gives {item.predicted:.4g} {item.unit} at {item.corner}, ngspice {item.simulated:.4g} "
                f"{item.unit} ({item.source}), {item.error * 100:+.1f} %")
    rows = {f"sizing:{chip}:{quantity}": "; ".join(texts) + ", outside 20 %" for quantity, texts in misses.items()}
    for quantity, reason in waiting.items():
        rows[f"sizing:{chip}:{quantity}"] = f"not checked: {reason}"
    return rows


def update_pending(path, chip, rows):
    """Replaces the check's own rows of one chip (keys sizing:CHIP:QUANTITY written by it) with rows."""
    path = Path(path)
    marker = "(anapathsizer check)"
    kept = [line for line in path.read_text().splitlines()
            if not (line.startswith(f"sizing:{chip}:") and line.rstrip().endswith(marker))]
    width = max([len(key) for key in rows] + [28])
    kept += [f"{key.ljust(width)} {reason} {marker}" for key, reason in sorted(rows.items())]
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text("\n".join(kept) + "\n")
    temporary.replace(path)


# the check of one chip

def ron_deck(corner, model_lines, device_line, vgs, vbb):
    """M0 alone at VGS_on above BB, with BB at VBB and 10 mV across it; prints its resistance."""
    lines = [f"ron check: M0 of the sizing record at {corner.name}, VGS {vgs:.4f} V, VSB {vbb:.4f} V",
             *model_lines, f".temp {corner.temp:g}", ".option klu",
             f"vs s 0 {vbb:.6g}", f"vd d 0 {vbb + 0.01:.6g}", f"vg g 0 {vbb + vgs:.6g}", "vb b 0 0",
             device_line, ".control", "op", "print 0.01/(-i(vd))", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_figures(configuration, benches, corners, out, jobs):
    """Runs the chip's testbenches on the extracted cell with signoff sim and returns {(bench, corner): figures}."""
    binary = shutil.which("signoff")
    if binary is None:
        raise CheckError("signoff is not on PATH")
    command = [binary, "sim", str(configuration), *benches, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(out)]
    result = subprocess.run(command, cwd=configuration.parent.parent, capture_output=True, text=True)
    (Path(out)).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"signoff sim exited with {result.returncode}; see {Path(out) / 'sim.out'}")
    found = {}
    for bench in benches:
        for corner in corners:
            folder = Path(out) / "spec" / bench / corner
            log = folder / ("command.log" if bench == "stress" else "post.log")
            try:
                text = log.read_text()
            except OSError:
                raise CheckError(f"{log} is missing, so signoff sim did not finish {bench} at {corner}") from None
            found[bench, corner] = text
    return found


CORNERS = sizing.CORNERS
BENCHES = ("vgs_on", "edges", "cbstep")
NOT_PRINTED = re.compile(r"^(\w+) not printed: (.*)$", re.MULTILINE)


def clean_commit(root, paths):
    """The commit, refused when any of paths differs from it, because the table names its run by the commit."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise CheckError("no git commit to name the run by") from None
    if changed:
        raise CheckError(f"the check names its run by commit {commit}, but these differ from it: "
                         f"{' '.join(line[3:] for line in changed.splitlines())}")
    return commit


def ron_checks(chip, kit, design, predictions, vbb, out):
    """M0 alone in a DC run at each corner, at the VGS_on that the equations give there."""
    found = []
    for corner in characterise.corners(chip):
        if corner.name not in predictions:
            continue
        prediction = predictions[corner.name]
        fingers = max(1, round(design.m0 / kit.finger_um))
        line = characterise.device(kit, "nmos", "xm0", "d g s b", design.m0, kit.min_length_um, fingers)
        deck = ron_deck(corner, characterise.model_lines(kit, corner), line, prediction.vgs_on, vbb)
        log, status, _ = characterise.ngspice(out / "ron" / corner.name, deck, kit)
        if status != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
            raise CheckError(f"ron at {corner.name}: ngspice failed; see {out / 'ron' / corner.name / 'run.log'}")
        value = figures(log.replace("0.01/(-i(vd))", "ron_ohm"), ["ron_ohm"], f"ron at {corner.name}")["ron_ohm"]
        found.append(compare("ron", corner.name, prediction.ron, value, "ohm", "DC run of M0 alone"))
    return found


def bench_checks(logs, predictions, vbb):
    found, notes = [], []
    for corner in CORNERS:
        prediction = predictions[corner]
        source = f"vgs_on at {corner}"
        values = figures(logs["vgs_on", corner], ["vgs_mid_v", "ron_mid_ohm", "bb_dc_v", "a_pump_v"], source)
        found += [compare("vgs_on", corner, prediction.vgs_on, values["vgs_mid_v"], "V", "vgs_on, extracted"),
                  compare("ron_extracted", corner, prediction.ron, values["ron_mid_ohm"], "ohm", "vgs_on, extracted"),
                  compare("bb_level", corner, vbb, values["bb_dc_v"], "V", "vgs_on, extracted"),
                  compare("a_pump", corner, prediction.pump, values["a_pump_v"], "V", "vgs_on, extracted")]
        values = figures(logs["edges", corner], ["rise_ps", "fall_ps"], f"edges at {corner}")
        found += [compare("gate_rise", corner, prediction.rise * 1e12, values["rise_ps"], "ps", "edges, extracted"),
                  compare("gate_fall", corner, prediction.fall * 1e12, values["fall_ps"], "ps", "edges, extracted")]
        text = logs["cbstep", corner]
        reasons = dict(NOT_PRINTED.findall(text))
        if "tau_ps" in reasons:
            notes.append(f"tau at {corner}: cbstep printed no tau ({reasons['tau_ps']})")
            continue
        values = figures(text, ["tau_ps"], f"cbstep at {corner}")
        found.append(compare("m3_tau", corner, prediction.tau * 1e12, values["tau_ps"], "ps", "cbstep, extracted"))
    return found, notes


def document(chip, commit, comparisons, notes, waiting, configuration):
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = [f"# Sizing equations against ngspice: {chip}", "",
             f"Generated by `anapathsizer check specs/{chip}.toml` at commit {commit} on {date}. The equations are "
             f"evaluated on the committed record sizing/{chip}.json and the characterisation tables of the same run. "
             f"The testbenches ran under {configuration} on the R/C-extracted cell. A miss is an error beyond "
             f"{MISS * 100:.0f} %, and each stands on signoff/pending. Do not edit.", "", table(comparisons), ""]
    if notes:
        lines += ["Not compared:", ""] + [f"- {note}" for note in notes] + [""]
    if waiting:
        lines += ["Not checked yet:", ""] + [f"- {quantity}: {reason}" for quantity, reason in waiting.items()] + [""]
    return "\n".join(lines)


def run(spec_path, root, jobs, say):
    chip = spec.read(spec_path)
    kit = kits.KITS[chip.kit]
    configuration = root / "signoff" / f"{chip.name}.toml"
    built = configuration.is_file()
    commit = clean_commit(root, ["sizing", "cells", "benches", "anapathsizer", "signoff/" + f"{chip.name}.toml"])
    sized = record.read(root / "sizing" / f"{chip.name}.json")
    paths = characterise.run(spec_path, jobs=jobs)
    tables = {path.stem: eq.Tables.read(path) for path in paths}
    design = sizing.Design.of(sized, tables["tt"].mim())
    vbb = sized.bias["vbb"]
    predictions = sizing.evaluate(design, tables, chip, sizing.Limits.of(chip, kit), vbb, centred=False)
    out = root / "build" / "check" / chip.name

    say(f"{chip.name}: M0 alone in a DC run at each corner")
    comparisons = ron_checks(chip, kit, design, predictions, vbb, out)
    notes = []
    drawn = "the frontend is drawn and the bw testbench that measures it is" if "frontend" in sized.cells else \
        "the bw testbench and the frontend are"
    waiting = {"c_bb": f"{drawn} not built yet",
               "por_divider": "the por cell and its testbench are not built yet"}
    if built:
        say(f"{chip.name}: {', '.join(BENCHES)} at {', '.join(CORNERS)} on the extracted cell (signoff sim)")
        logs = bench_figures(configuration, BENCHES, CORNERS, out / "sim", jobs)
        found, notes = bench_checks(logs, predictions, vbb)
        comparisons += found
    else:
        for quantity in ("vgs_on", "ron_extracted", "bb_level", "a_pump", "gate_rise", "gate_fall", "m3_tau"):
            waiting[quantity] = f"bootsw of {chip.name} is not built yet, so no testbench runs it"

    text = table(comparisons)
    for line in text.splitlines():
        say(f"{chip.name}: {line}")
    target = root / "doc" / "check" / f"{chip.name}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(document(chip.name, commit, comparisons, notes, waiting, f"signoff/{chip.name}.toml"))
    say(f"{chip.name}: wrote {target.relative_to(root)}")
    rows = pending_rows(chip.name, comparisons, waiting)
    update_pending(root / "signoff" / "pending", chip.name, rows)
    say(f"{chip.name}: {sum(item.missed for item in comparisons)} of {len(comparisons)} comparisons missed; "
        f"signoff/pending holds {len(rows)} rows of the check")
    return comparisons
