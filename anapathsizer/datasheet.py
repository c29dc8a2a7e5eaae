"""Datasheet of a chip, filled only from the figures of one signoff run."""

import csv
import datetime
import hashlib
import json
import subprocess
import tomllib
from pathlib import Path

CORNER_ORDER = ("tt", "ss_hot", "ff_cold")

# figures that no row judges, as the benches print them
CHARACTERISED = (
    ("edges", "clk_rise_ps", "CLK rise (10-90 %) from the testbenches' LO driver", "ps"),
    ("edges", "clk_fall_ps", "CLK fall (90-10 %) from the testbenches' LO driver", "ps"),
    ("vgs_on", "vgs_mid_v", "VGS_on of M0 at VBB bias", "V"),
    ("vgs_on", "ron_mid_ohm", "on-resistance of M0 at VBB bias", "ohm"),
    ("vgs_on", "ron_dev_pct", "on-resistance deviation over VBB +-200 mV", "%"),
    ("vgs_on", "a_pump_v", "least height of A above VBBS in the off phase", "V"),
    ("vgs_on", "cb_short_mv", "largest shortfall of C_B below VBBS where M3 turns off", "mV"),
    ("vgs_on", "bb_dc_v", "BB DC level at VBB bias", "V"),
    ("cbstep", "err_settled_pct", "C_B error 12 cycles after a 100 mV VBB step", "%"),
    ("cbstep", "tau_ps", "charger time constant from the first two cycles after the step", "ps"),
)


class DatasheetError(ValueError):
    pass


def run_identity(root, report_path, report):
    """Configuration, commit and date of the run. The commit is named only if every input of the run is as committed."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("no git commit to name the run by") from None
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        if name.startswith("build/"):
            continue
        shown = subprocess.run(["git", "show", f"HEAD:{name}"], cwd=root, capture_output=True)
        if shown.returncode != 0 or hashlib.sha256(shown.stdout).hexdigest() != digest:
            changed.append(name)
    if not report.get("inputs"):
        raise DatasheetError(f"{report_path} lists no inputs, so its run can't be tied to a commit")
    if changed:
        raise DatasheetError(f"the run's inputs differ from commit {commit}: {', '.join(changed)}")
    date = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    return commit, date


def worst(values, row):
    """The value nearest to failing, or past it."""
    if "max" in row and "min" in row:
        return min(values, key=lambda value: min(row["max"] - value, value - row["min"]))
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    return max(values)


def read_values(path):
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    found = {}
    for line in table:
        try:
            corner = line["where"].split()[0]
            found.setdefault((line["row"], corner), []).append((float(line["value"]), line["unit"], line["netlist"]))
        except (KeyError, IndexError, ValueError, TypeError):
            raise DatasheetError(f"{path}: a line can't be read: {line}") from None
    return found


def read_log(path):
    """Figures and reasons of one run's post script output: {name: value} and {name: reason}."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    figures, reasons = {}, {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise DatasheetError(f"{path}: the line '{line}' can't be read") from None
        elif " not printed: " in line:
            name, _, reason = line.partition(" not printed: ")
            reasons[name.strip()] = reason.strip()
    return figures, reasons


def characterised_lines(folder, benches, run):
    """Rows of the figures that no row judges, from each bench's post script output at each corner."""
    lines = []
    for bench, figure, parameter, unit in CHARACTERISED:
        entry = benches.get(bench)
        if entry is None:
            continue
        log = "command.log" if "command" in entry else "post.log"
        for corner in CORNER_ORDER:
            path = folder / "spec" / bench / corner / log
            if not path.parent.is_dir():
                lines.append(f"| {parameter} | {bench} | {corner} | | | | {unit} | not measured in this run |")
                continue
            figures, reasons = read_log(path)
            if figure in figures:
                value = f"{figures[figure]:.4g}"
            elif figure in reasons:
                value = f"not printed ({reasons[figure]})"
            else:
                raise DatasheetError(f"{path} has no figure {figure}")
            lines.append(f"| {parameter} | {bench} | {corner} | | {value} | | {unit} | {run} |")
    return lines


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return ""


def render(root, chip, cells):
    folder = root / "build" / "signoff" / chip
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    limits = tomllib.loads((root / "signoff" / f"{chip}.limits.toml").read_text())
    values = read_values(folder / "spec" / "values.csv")
    commit, date = run_identity(root, report_path, report)
    run = f"signoff/{chip}.toml, {commit}, {date}"

    lines = [f"# {chip} datasheet", "",
             f"Generated by `anapathsizer datasheet` from the figures of `signoff run signoff/{chip}.toml` "
             f"(verdict {report.get('verdict', 'unknown')}) at commit {commit} on {date}. "
             "Every value is the worst one measured at its corner on the R/C-extracted netlist. "
             "The run's committed inputs equal the commit's; its GDS is built from them and not committed, so it is not compared. Do not edit.", "",
             "| parameter | cell | condition | min | typ | max | unit | limit | run |", "|---|---|---|---|---|---|---|---|---|"]
    shown = 0
    for row in limits.get("spec", []):
        if row.get("cell") not in cells or row.get("stretch"):
            continue
        for corner in CORNER_ORDER:
            measured = values.get((row["name"], corner))
            if not measured:
                lines.append(f"| {row['name']} | {row['cell']} | {corner} | | | | {row.get('unit', '')} | {limit_text(row)} | not measured in this run |")
                continue
            netlists = {netlist for _, _, netlist in measured}
            if netlists != {"layout"}:
                raise DatasheetError(f"row {row['name']} at {corner} was simulated on {', '.join(sorted(netlists))}, not the netlist extracted from the layout")
            value = worst([value for value, _, _ in measured], row)
            columns = ["", "", ""]
            columns[0 if "min" in row and "max" not in row else 2] = f"{value:.4g}"
            lines.append(f"| {row['name']} | {row['cell']} | {corner} | {' | '.join(columns)} | {measured[0][1]} | {limit_text(row)} | {run} |")
            shown += 1
    if not shown:
        raise DatasheetError(f"{folder}: no row of the cells {', '.join(cells)} was measured")
    benches = {entry.get("name"): entry for entry in
               tomllib.loads((root / "signoff" / f"{chip}.toml").read_text()).get("bench", [])}
    characterised = characterised_lines(folder, benches, run)
    if characterised:
        lines += ["", "The testbenches also print these figures, which no row of the specification judges. "
                  "Each is the value of its corner's run on the R/C-extracted netlist.", "",
                  "| parameter | bench | condition | min | typ | max | unit | run |", "|---|---|---|---|---|---|---|---|"]
        lines += characterised
    lines += ["", f"Rows of cells not built yet ({', '.join(sorted({row.get('cell', '') for row in limits.get('spec', []) if row.get('cell') not in cells}))}) "
              "and the stretch rows are left out; signoff/pending lists them.", ""]
    return "\n".join(lines)
