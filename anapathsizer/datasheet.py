"""Datasheet of a chip's cells, filled only from the figures and waveforms of one signoff run."""

import csv
import datetime
import hashlib
import json
import re
import subprocess
import tomllib
from pathlib import Path

from . import kits
from .layout import branches, centroid
from .measure import divider, nets
from .measure import edges as edge_bench
from .measure.stress import spice_lines
from .measure.waveforms import Clock, MeasureError, read_table
from .sizing import BASEBAND

CORNER_ORDER = ("tt", "ss_hot", "ff_cold")
PLOT_LIMIT = 100_000      # bytes of one PNG

# figures that no row judges: cell, bench, figure, parameter, unit
CHARACTERISED = (
    ("bootsw", "vgs_on", "vgs_mid_v", "VGS_on of M0 at VBB", "V"),
    ("bootsw", "vgs_on", "ron_mid_ohm", "on-resistance of M0 at VBB", "ohm"),
    ("bootsw", "vgs_on", "ron_dev_pct", "on-resistance deviation over VBB +-200 mV", "%"),
    ("bootsw", "vgs_on", "bb_dc_v", "BB DC level at VBB", "V"),
    ("bootsw", "vgs_on", "a_pump_v", "least height of A above VBBS in the off phase", "V"),
    ("bootsw", "vgs_on", "cb_short_mv", "largest shortfall of C_B below VBBS where M3 turns off", "mV"),
    ("bootsw", "stress", "hold_max_v", "largest VGS, VGD or VDS after CLK was held high, as a stopped LO leaves it", "V"),
    ("bootsw", "edges", "g_high_v", "M0 gate high level", "V"),
    ("bootsw", "edges", "g_low_v", "M0 gate low level", "V"),
    ("bootsw", "edges", "idd_ua", "supply current from VDD at f_LO", "uA"),
    ("bootsw", "cbstep", "err_settled_pct", "C_B error 12 cycles after a 100 mV VBB step", "%"),
    ("bootsw", "cbstep", "tau_ps", "charger time constant from the first two cycles after the step", "ps"),
    ("frontend", "nodes", "c_rf_ff", "RF node capacitance with every M0 off: junctions, overlap and wiring", "fF"),
    ("frontend", "nodes", "c_bbi_p_ff", "BBI_P node capacitance at trim code 0", "fF"),
    ("frontend", "nodes", "c_bbq_p_ff", "BBQ_P node capacitance at trim code 0", "fF"),
    ("frontend", "nodes", "c_bbi_n_ff", "BBI_N node capacitance at trim code 0", "fF"),
    ("frontend", "nodes", "c_bbq_n_ff", "BBQ_N node capacitance at trim code 0", "fF"),
    ("frontend", "nodes", "trim_range_ff", "C_BB trim range from code 0 to 15, mean over the baseband nodes", "fF"),
    ("divider4", "divider", "duty_min_pct", "narrowest phase, high time over the LO period", "%"),
    ("divider4", "divider", "duty_max_pct", "widest phase, high time over the LO period", "%"),
    ("divider4", "divider", "overlap_ps", "longest time two adjacent phases are both above VDD/2", "ps"),
    ("divider4", "divider", "skew_ps", "spread of the rising edges about their quarter-period spacing", "ps"),
    ("divider4", "divider", "edge_ps", "10-90 % edge of the phases", "ps"),
    ("divider4", "divider", "reset_high_v", "highest phase level while RSTN is low, VDD ramp included", "V"),
    ("divider4", "divider", "reset_hold_vdd_v", "VDD from which every phase stays below 10 % of VDD in reset", "V"),
    ("divider4", "divider", "first_phase", "phase of the first pulse after release", ""),
    ("divider4", "divider", "phase_errors", "missing or misordered pulses in 8 LO cycles, over every release", ""),
    ("divider4", "divider", "idd_ua", "supply current of the divider at f_LO", "uA"),
)

# report figures of each cell: figure, parameter, unit
LAYOUT = (("area_um2", "cell area", "um2"), ("wiring_fF", "wiring capacitance of the extracted cell", "fF"))

PARAMETERS = ("flo", "vbb", "cbb", "tedge")


class DatasheetError(ValueError):
    pass


def run_identity(root, report_path, report):
    """Commit and date of the run. The commit is named only if every input of the run is as committed."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("no git commit to name the run by") from None
    if not report.get("inputs"):
        raise DatasheetError(f"{report_path} lists no inputs, so its run can't be tied to a commit")
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        if name.startswith("build/"):
            continue
        shown = subprocess.run(["git", "show", f"HEAD:{name}"], cwd=root, capture_output=True)
        if shown.returncode != 0 or hashlib.sha256(shown.stdout).hexdigest() != digest:
            changed.append(name)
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
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    found = {}
    for line in table:
        try:
            corner = line["where"].split()[0]
            found.setdefault((line["row"], corner), []).append((float(line["value"]), line["unit"], line["netlist"]))
        except (KeyError, IndexError, ValueError, TypeError, AttributeError):
            raise DatasheetError(f"{path}: a line can't be read: {line}") from None
    return found


FIGURE = re.compile(r"[a-z][a-z0-9_]* = \S+")


def read_log(path, deck=False):
    """Figures and reasons of one run's post script output: {name: value} and {name: reason}. ngspice's own log of a
    deck (deck) holds other lines with an equals sign, so there only a lone `name = value` line is a figure."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    figures, reasons = {}, {}
    for line in lines:
        if deck and not FIGURE.fullmatch(line.strip()):
            continue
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


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return ""


class Run:
    """One signoff run of a chip: its limits, figures, logs and decks."""

    def __init__(self, root, chip):
        self.root, self.chip = root, chip
        self.folder = root / "build" / "signoff" / chip
        self.report_path = self.folder / "report.json"
        try:
            self.report = json.loads(self.report_path.read_text())
        except OSError as error:
            raise DatasheetError(f"{self.report_path}: {error.strerror or error}") from None
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{self.report_path}: not JSON ({error})") from None
        self.limits = tomllib.loads((root / "signoff" / f"{chip}.limits.toml").read_text())
        self.configuration = tomllib.loads((root / "signoff" / f"{chip}.toml").read_text())
        self.benches = {entry.get("name"): entry for entry in self.configuration.get("bench", [])}
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.commit, self.date = run_identity(root, self.report_path, self.report)

    def bench_folder(self, bench, corner):
        if bench not in self.benches:
            raise DatasheetError(f"signoff/{self.chip}.toml has no bench {bench}")
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing, so the run did not simulate {bench} at {corner}")
        return folder

    def log(self, bench, corner):
        """The figures that a bench printed: its command's or post script's log, or a deck's own run.log."""
        entry = self.benches.get(bench, {})
        log = "command.log" if "command" in entry else "post.log" if "post" in entry else "run.log"
        return read_log(self.bench_folder(bench, corner) / log, deck=log == "run.log")

    def figure(self, name):
        value = self.report.get("figures", {}).get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise DatasheetError(f"{self.report_path} has no figure {name}")
        return float(value)

    def parameters(self, bench):
        """The bench's .param values, the RF source resistor and the nets of the cell under test, as the run ran it."""
        deck = self.bench_folder(bench, CORNER_ORDER[0]) / "run.sp"
        try:
            lines = spice_lines(deck)
        except (OSError, MeasureError) as error:
            raise DatasheetError(f"{deck}: {error}") from None
        found, dut = {}, None
        for tokens in lines:
            head = tokens[0].lower()
            if head == ".param":
                for item in " ".join(tokens[1:]).split():
                    name, equals, value = item.partition("=")
                    if equals:
                        found[name.lower()] = value
            elif head == "rsrc" and len(tokens) >= 4:
                found["rsrc"] = tokens[3]
            elif head == "xdut":
                dut = [token.lower() for token in tokens[1:-1]]
        numbers = {}
        for name in PARAMETERS + ("rsrc",):
            try:
                numbers[name] = float(found[name])
            except (KeyError, ValueError):
                raise DatasheetError(f"{deck}: no plain value of {name}") from None
        if dut is None:
            raise DatasheetError(f"{deck}: no cell under test xdut")
        return numbers, dut


def spec_rows(run, cells):
    """Rows of the specification, and of the sign-off configuration, that judge the built cells: (row, [worst value
    per corner], unit)."""
    rows = []
    for row in run.limits.get("spec", []) + run.configuration.get("spec", []):
        if row.get("cell") not in cells or row.get("stretch"):
            continue
        if row["figure"].split(".")[0] not in run.benches:
            continue
        values = []
        for corner in CORNER_ORDER:
            measured = run.values.get((row["name"], corner))
            if not measured:
                raise DatasheetError(f"{run.folder / 'spec' / 'values.csv'}: row {row['name']} has no value at {corner}")
            netlists = {netlist for _, _, netlist in measured}
            if netlists != {"layout"}:
                raise DatasheetError(f"row {row['name']} at {corner} was simulated on {', '.join(sorted(netlists))}, "
                                     "not the netlist extracted from the layout")
            values.append(worst([value for value, _, _ in measured], row))
        rows.append((row, values, measured[0][1]))
    if not rows:
        raise DatasheetError(f"{run.folder}: no row of the cells {', '.join(cells)} was measured")
    return rows


def characterised(run, cells):
    """{(bench, figure): ([value or None per corner], {corner: reason})} of the figures of the given cells"""
    found = {}
    for cell, bench, figure, _, _ in CHARACTERISED:
        if cell not in cells:
            continue
        values, reasons = [], {}
        for corner in CORNER_ORDER:
            figures, why = run.log(bench, corner)
            if figure in figures:
                values.append(figures[figure])
            elif figure in why:
                values.append(None)
                reasons[corner] = why[figure]
            else:
                raise DatasheetError(f"{run.folder / 'spec' / bench / corner} has no figure {figure}")
        found[bench, figure] = (values, reasons)
    return found


def spread(values):
    """min, typ (tt) and max over the corners, of the values that were printed."""
    printed = [value for value in values if value is not None]
    typ = values[0]
    return (number(min(printed)) if printed else "", "" if typ is None else number(typ),
            number(max(printed)) if printed else "")


def pins(root, chip, cell, ports):
    """Direction of each port from the cell's LEF view."""
    path = root / "views" / chip / f"{cell}.lef"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    directions = dict(re.findall(r"^\s*PIN (\S+)\s*\n\s*DIRECTION (\S+) ;", text, re.MULTILINE))
    missing = [port for port in ports if port not in directions]
    if missing:
        raise DatasheetError(f"{path} gives no direction for {', '.join(missing)}")
    return {port: directions[port].lower() for port in ports}


def corner_lines(run):
    """One line per corner: process, supply, temperature, R/C corner and the CLK edges of the edges testbench."""
    corners = {entry["name"]: entry for entry in run.limits.get("corner", [])}
    lines = []
    for name in CORNER_ORDER:
        if name not in corners:
            raise DatasheetError(f"signoff/{run.chip}.limits.toml has no corner {name}")
        entry = corners[name]
        figures, _ = run.log("edges", name)
        try:
            edges = f"{number(figures['clk_rise_ps'])} | {number(figures['clk_fall_ps'])}"
        except KeyError as error:
            raise DatasheetError(f"{run.folder / 'spec' / 'edges' / name} has no figure {error.args[0]}") from None
        rc = ", ".join(f"{key} {entry[key]}" for key in ("res", "cap") if key in entry) or "typical"
        lines.append(f"| {name} | {entry['process']} | {entry['vdd']:g} | {entry['temp']:g} | {rc} | {edges} |")
    return lines


def plot_gate(run, target, caption):
    """M0's gate over two LO cycles of the edges testbench at each corner, from 0.3 period before a CK rise at tt."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    period = 1 / run.parameters("edges")[0]["flo"]
    waves = {}
    for corner in CORNER_ORDER:
        path = run.bench_folder("edges", corner) / "edges.dat"
        try:
            waves[corner] = read_table(path, edge_bench.COLUMNS)
            rises = Clock(waves[corner]["time"], waves[corner]["ck"]).rises
        except MeasureError as error:
            raise DatasheetError(f"{path}: {error}") from None
        if len(rises) < 3:
            raise DatasheetError(f"{path}: CK rises {len(rises)} times, three are needed for the plot")
    start = Clock(waves["tt"]["time"], waves["tt"]["ck"]).rises[-3] - 0.3 * period

    figure, axes = pyplot.subplots(figsize=(6.4, 3.4), dpi=90)
    for corner, wave in waves.items():
        t = wave["time"]
        shown = (t >= start) & (t <= start + 2 * period)
        axes.plot((t[shown] - start) * 1e9, wave["g"][shown], label=corner, linewidth=1.2)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V(G) (V)")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper center", fontsize=8)
    return save(figure, target, caption, pyplot)


def plot_vgs(run, target, caption):
    """VGS_on of M0 against the BB level at the three steps of the vgs_on testbench."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.4), dpi=90)
    for corner in CORNER_ORDER:
        figures, _ = run.log("vgs_on", corner)
        try:
            levels = [figures[name] for name in ("bb_lo_v", "bb_dc_v", "bb_hi_v")]
            vgs = [figures[name] for name in ("vgs_lo_v", "vgs_mid_v", "vgs_hi_v")]
        except KeyError as error:
            raise DatasheetError(f"{run.folder / 'spec' / 'vgs_on' / corner} has no figure {error.args[0]}") from None
        axes.plot(levels, vgs, marker="o", label=corner, linewidth=1.2)
    axes.set_xlabel("BB level (V)")
    axes.set_ylabel("VGS_on of M0 (V)")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="best", fontsize=8)
    return save(figure, target, caption, pyplot)


def save(figure, target, caption, pyplot):
    """Writes the plot with the run named under it and in its metadata."""
    title, _, source = caption.partition("; ")
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_name(target.stem + ".tmp.png")
    figure.savefig(temporary, metadata={"Software": None, "Description": caption})
    pyplot.close(figure)
    size = temporary.stat().st_size
    if size > PLOT_LIMIT:
        temporary.unlink()
        raise DatasheetError(f"{target.name} came out at {size} bytes, over {PLOT_LIMIT}")
    temporary.replace(target)
    return target


def load_cells(root):
    path = root / "doc" / "datasheets" / "cells.toml"
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not a TOML file ({error})") from None


def render(root, chip, cells, plots=None):
    """The datasheet's text; plots maps each plot's name to its path relative to the datasheet."""
    run = Run(root, chip)
    texts = load_cells(root)
    rows = spec_rows(run, cells)
    figures = characterised(run, cells)
    parameters, dut = run.parameters("edges")

    lines = [f"# {chip}: {', '.join(cells)}", "",
             f"Generated by `anapathsizer datasheet` from `signoff run signoff/{chip}.toml` at commit {run.commit} "
             f"on {run.date} (verdict "
             f"{run.report.get('verdict', 'unknown')}). Every figure is measured on the R/C-extracted layout in that "
             "run, and the plots are drawn from its waveforms and figures. Do not edit.", ""]

    # conditions, once for every cell
    levels = [value for value in figures.get(("vgs_on", "bb_dc_v"), ([], {}))[0] if value is not None]
    if len(levels) != len(CORNER_ORDER):
        raise DatasheetError(f"the run gives BB's level at bias (vgs_on's bb_dc_v) at {len(levels)} of "
                             f"{len(CORNER_ORDER)} corners")
    bb_text = f"{min(levels):.4g} to {max(levels):.4g} V at bias over the corners"
    ports = next(item["ports"].split() for item in run.configuration.get("cell", []) if item.get("name") == cells[0])
    nets = dict(zip(ports, dut))
    tied = "tied to BB" if nets.get("VBBS") == nets.get("BB") else "driven apart from BB"
    lines += ["## Operating conditions", "",
              "The bootsw testbenches drive one path at these conditions.", "",
              "| condition | value |", "|---|---|",
              f"| LO frequency f_LO | {parameters['flo'] / 1e9:g} GHz, CLK high for a quarter of the period |",
              f"| baseband level VBB | {parameters['vbb']:g} V (vgs_on steps it by -200 and +200 mV) |",
              f"| baseband capacitor C_BB | {parameters['cbb'] * 1e12:g} pF from BB to ground |",
              f"| RF source | {parameters['rsrc']:g} ohm, its DC level lifted above VBB so that BB sits at VBB; "
              f"vgs_on measured BB at {bb_text} |",
              f"| CLK | through the testbenches' LO driver (two kit inverters) from a {parameters['tedge'] * 1e12:g} ps ideal edge |",
              f"| VBBS | {tied} |", "",
              f"The corners are those of the specification, with the kit's R/C corner in the extraction. "
              "CLK's 10-90 % edges are measured in the edges testbench.", "",
              "| corner | process | VDD (V) | temperature (C) | R/C corner | CLK rise (ps) | CLK fall (ps) |",
              "|---|---|---|---|---|---|---|"]
    lines += corner_lines(run)
    if "divider4" in cells:
        lines += ["", f"The divider testbench drives divider4 from a CK2X of {2 * parameters['flo'] / 1e9:g} GHz with "
                  f"{parameters['tedge'] * 1e12:g} ps ideal edges and loads each phase with bootsw's first LO-buffer "
                  f"stage. VDD ramps from 0 in 10 ns with RSTN low, and RSTN is released at {divider.RELEASES} points "
                  "spread over one CK2X period, one run each."]
    if "frontend" in cells:
        lines += ["", "The fe_stress testbench drives the extracted frontend's CK2X from a kit sg13g2_buf_16, fed by a "
                  f"{2 * parameters['flo'] / 1e9:g} GHz square wave with 30 ps edges, and RSTN from a kit "
                  "sg13g2_buf_4. VDD ramps from 0 in 10 ns with RSTN low, RSTN rises 1 ns after the ramp, and the front "
                  "end then runs for 4 LO cycles at trim code 8, RF behind 50 ohm at the level that puts the baseband "
                  "nodes at VBB, where they start."]
    lines += ["", "In each cell's characteristics min and max are over the three corners, and typ is the tt corner. A "
              "limit is the specification's; the other figures are printed by the testbenches and judged by no row."]

    # one section for each cell
    for cell in cells:
        notes = []
        lines += ["", f"## {cell}", ""] + cell_text(root, chip, run, texts, cell)
        lines += ["", "### Characteristics", "", "| parameter | testbench | min | typ | max | unit | limit |",
                  "|---|---|---|---|---|---|---|"]
        for row, values, unit in rows:
            if row.get("cell") != cell:
                continue
            low, typ, high = spread(values)
            bench = row["figure"].split(".")[0]
            lines.append(f"| {row['about']} ({row['name']}) | {bench} | {low} | {typ} | {high} | {unit} | "
                         f"{limit_text(row)} |")
        for owner, bench, figure, parameter, unit in CHARACTERISED:
            if owner != cell:
                continue
            values, reasons = figures[bench, figure]
            low, typ, high = spread(values)
            lines.append(f"| {parameter} | {bench} | {low} | {typ} | {high} | {unit} | |")
            notes += [f"The {parameter} is not printed at {corner} ({reason})." for corner, reason in reasons.items()]
        for figure, parameter, unit in LAYOUT:
            lines.append(f"| {parameter} of {cell} | layout | | {number(run.figure(f'{cell}.{figure}'))} | | {unit} | |")
        if cell == "frontend":
            offset, step = centring(root, chip)
            lines.append(f"| largest centroid offset of a path's M0 halves or C_BB units from their array's centre | "
                         f"layout | | {offset:.3f} | | um | {step:g} max (check-layout) |")
            pitch, lengths = routed(root, chip)
            wires = wired(run, ["RF"] + BASEBAND + list(branches.PHASES))
            for net in ["RF"] + BASEBAND:
                lines.append(f"| wiring capacitance of {net} in the extracted frontend | layout | | "
                             f"{number(wires[net] * 1e15)} | | fF | |")
            for phase in branches.PHASES:
                for half, row in (("a", "upper"), ("b", "lower")):
                    lines.append(f"| length of {phase}'s branch to its {row} half | layout | | "
                                 f"{lengths[phase + half]:.1f} | | um | the two within {pitch:g} (check-layout) |")
                lines.append(f"| wiring capacitance of {phase} in the extracted frontend | layout | | "
                             f"{number(wires[phase] * 1e15)} | | fF | |")
        if notes:
            lines += [""] + notes
        cell_plots = {title: path for title, (owner, path) in (plots or {}).items() if owner == cell}
        if cell_plots:
            lines += ["", "### Plots", ""]
            for title, path in cell_plots.items():
                lines += [f"![{title}]({path})", "", f"{title}.", ""]
            lines.append("The plots are generated by `anapathsizer datasheet` from the same run.")

    built = ", ".join(sorted({row.get("cell", "") for row in run.limits.get("spec", []) if row.get("cell") not in cells}))
    waiting = ", ".join(row["name"] for row in run.limits.get("spec", [])
                        if row.get("cell") in cells and not row.get("stretch")
                        and row["figure"].split(".")[0] not in run.benches)
    lines += ["", f"Rows of cells not built yet ({built}), rows whose testbench is not built yet ({waiting or 'none'}) "
              "and the stretch rows are left out; signoff/pending lists them.", ""]
    return "\n".join(lines)


def frontend_gds(root, chip):
    """The frontend's GDS as the chip's sign-off configuration names it."""
    configuration = tomllib.loads((root / "signoff" / f"{chip}.toml").read_text())
    return root / configuration["library"]["layout"].format(cell="frontend")


def centring(root, chip):
    """The largest centroid offset of the frontend's GDS that the run judged, and the check's limit (um)."""
    sized = json.loads((root / "sizing" / f"{chip}.json").read_text())
    try:
        step = centroid.routing_pitch(kits.KITS[sized["kit"]].layout)
        rows = centroid.check(frontend_gds(root, chip), "frontend", step)
    except centroid.CentroidError as error:
        raise DatasheetError(f"the frontend's centroids can't be read: {error}") from None
    return centroid.worst(rows).offset, step


def wired(run, names):
    """Each net's wiring capacitance (F) in the run's extracted frontend."""
    try:
        return nets.wiring(run.folder / "netlists" / "frontend.spice", names)
    except MeasureError as error:
        raise DatasheetError(f"the frontend's wiring can't be read: {error}") from None


def routed(root, chip):
    """The grid step and the phase branches' lengths that the frontend generator wrote beside the run's GDS."""
    try:
        pitch, lengths = branches.read(frontend_gds(root, chip).with_name("frontend.routes.json"))
        branches.check(pitch, lengths)
    except branches.BranchError as error:
        raise DatasheetError(f"the frontend's phase branches can't be read: {error}") from None
    return pitch, lengths


def cell_text(root, chip, run, texts, cell):
    """Description and pin table of one cell."""
    entry = texts.get(cell)
    if not entry or "description" not in entry or "pins" not in entry:
        raise DatasheetError(f"doc/datasheets/cells.toml has no description and pins of {cell}")
    ports = next((item["ports"].split() for item in run.configuration.get("cell", []) if item.get("name") == cell), None)
    if ports is None:
        raise DatasheetError(f"signoff/{chip}.toml lists no ports of {cell}")
    directions = pins(root, chip, cell, ports)
    lines = ["### Description", "", " ".join(entry["description"].split()), "", "### Pins", "",
             "| pin | direction | function |", "|---|---|---|"]
    for port in ports:
        if port not in entry["pins"]:
            raise DatasheetError(f"doc/datasheets/cells.toml gives no function of {cell}'s pin {port}")
        lines.append(f"| {port} | {directions[port]} | {' '.join(entry['pins'][port].split())} |")
    return lines


def write(root, chip, cells):
    """Writes doc/datasheets/CHIP.md and its plots; returns the paths written."""
    target = root / "doc" / "datasheets" / f"{chip}.md"
    run = Run(root, chip)
    name = f"signoff run signoff/{chip}.toml at commit {run.commit} on {run.date}"
    folder = target.parent / chip
    plots = {
        "M0's gate over two LO cycles in the edges testbench": ("gate.png", plot_gate),
        "VGS_on of M0 against the BB level in the vgs_on testbench": ("vgs_on_vbb.png", plot_vgs),
    }
    written = []
    for title, (file_name, draw) in plots.items():
        written.append(draw(run, folder / file_name, f"{title}; generated by anapathsizer datasheet from {name}"))
    text = render(root, chip, cells, {title: ("bootsw", f"{chip}/{file_name}") for title, (file_name, _) in plots.items()})
    temporary = target.with_name(target.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(target)
    return [target] + written
