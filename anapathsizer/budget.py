"""Planned simulation of a chip's sign-off in device-points, held against its committed budget."""

import dataclasses
import math
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from . import record
from .measure.stress import spice_lines
from .measure.waveforms import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BUDGETS = Path("benches") / "budget.toml"

# Ratio of transient time points to TSTOP over TMAX, 1.14 to 1.15 in the runs of the extracted bootsw
# testbenches at a 10 ps maximum step.
POINTS_PER_STEP = 1.15

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?s?", re.IGNORECASE)
TRAN_FIELDS = ("TSTEP", "TSTOP", "TSTART", "TMAX")
SWEEPS = {"lin": None, "dec": 10.0, "oct": 2.0}
KIT_MOS = re.compile(r"nmos|pmos|nfet|pfet", re.IGNORECASE)
LAYOUT_FIGURES = {"area_um2", "width_um", "height_um"}
LOOPS = {"repeat", "while", "dowhile", "foreach"}


class BudgetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    cell: str
    decks: tuple
    devices: int
    points: int
    runs: int
    faulted: tuple = ()     # devices of each run on a faulted cell, among the runs
    cost_us: float = 0.0    # measured CPU per device-point of the bench's cell
    ac_points: int = 0      # frequency points, and the operating point before each ac line
    ac_cost_us: float = 0.0

    @property
    def deck(self):
        return self.decks[0]

    @property
    def device_runs(self):
        return self.devices * (self.runs - len(self.faulted)) + sum(self.faulted)

    @property
    def device_points(self):
        return self.device_runs * (self.points + self.ac_points)

    @property
    def cpu_s(self):
        return self.device_runs * (self.points * self.cost_us + self.ac_points * self.ac_cost_us) * 1e-6


@dataclasses.dataclass(frozen=True)
class Plan:
    chip: str
    budget: float
    benches: list
    unplanned: list
    cpu_budget: float = 0.0

    @property
    def total(self):
        return sum(bench.device_points for bench in self.benches)

    @property
    def cpu_s(self):
        return sum(bench.cpu_s for bench in self.benches)

    @property
    def over(self):
        return self.total > self.budget or self.cpu_s > self.cpu_budget


def shown(path, root):
    try:
        return str(Path(path).relative_to(root))
    except ValueError:
        return str(path)


def load(path, root):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BudgetError(f"{shown(path, root)} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"{shown(path, root)}: {error}") from None


def entries(path, root, seen=()):
    """[[bench]], [[corner]], [[spec]] and [[fault]] of a configuration and the files it includes."""
    data = load(path, root)
    found = {key: list(data.get(key, [])) for key in ("bench", "corner", "spec", "fault")}
    for key, items in found.items():
        for item in items:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                raise BudgetError(f"{shown(path, root)}: a [[{key}]] entry has no name")

    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for name in includes:
        if not isinstance(name, str):
            raise BudgetError(f"{shown(path, root)}: include = {name!r} is not a path")
        included = (root / name).resolve()
        if included in seen:
            raise BudgetError(f"{shown(path, root)} includes {name} twice over")
        for key, items in entries(included, root, seen + (included,)).items():
            found[key] += items
    return found


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(path, root, title):
    """Token lists of a SPICE file with continuations joined and comments dropped."""
    if not Path(path).is_file():
        raise BudgetError(f"{shown(path, root)} not found")
    try:
        return spice_lines(path, title)
    except MeasureError as error:
        raise BudgetError(f"{shown(path, root)}: {error}") from None


def tran_steps(tokens, deck):
    fields = tokens[1:]
    if fields and fields[-1].lower() == "uic":
        fields = fields[:-1]
    if len(fields) < 4:
        raise BudgetError(f"{deck}: '{' '.join(tokens)}' gives no maximum step (TMAX)")
    if len(fields) > 4:
        raise BudgetError(f"{deck}: '{' '.join(tokens)}' has more fields than TSTEP TSTOP TSTART TMAX")

    values = {}
    for name, text in zip(TRAN_FIELDS, fields):
        value = number(text)
        if value is None or value < 0 or (value == 0 and name != "TSTART"):
            raise BudgetError(f"{deck}: cannot read {name} '{text}' of '{' '.join(tokens)}'")
        values[name] = value

    # The solver steps from time zero whatever TSTART is, so TSTART saves output and no time points.
    return round(values["TSTOP"] / values["TMAX"] * POINTS_PER_STEP)


def ac_steps(tokens, deck):
    """Frequency points of an ac line, and one for the operating point that it solves first."""
    fields = tokens[1:]
    if len(fields) != 4 or fields[0].lower() not in SWEEPS:
        raise BudgetError(f"{deck}: '{' '.join(tokens)}' is not ac lin, dec or oct with a count and two frequencies")
    count = number(fields[1])
    if count is None or count < 1 or count != int(count):
        raise BudgetError(f"{deck}: cannot read the count '{fields[1]}' of '{' '.join(tokens)}'")
    base = SWEEPS[fields[0].lower()]
    if base is None:
        return int(count) + 1

    # ngspice takes a step that ends within about 0.005 of a step beyond the stop frequency (ngspice-45, ac dec 10
    # from 1 kHz: 3 points for 2.993 steps, 4 for 2.995)
    start, stop = number(fields[2]), number(fields[3])
    if start is None or stop is None or not 0 < start <= stop:
        raise BudgetError(f"{deck}: cannot read the frequencies of '{' '.join(tokens)}'")
    return math.floor(math.log(stop / start, base) * count + 0.005) + 1 + 1


def analyses(deck, root=ROOT):
    """Transient time points and AC points of one run of a deck, over all its tran and ac lines."""
    name = shown(deck, root)
    points = {"tran": 0, "ac": 0}
    found = {"tran": 0, "ac": 0}
    control = False
    blocks = []
    for tokens in logical_lines(deck, root, title=True):
        keyword = tokens[0].lower()
        analysis = keyword if control else keyword[1:] if keyword.startswith(".") else None
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control and keyword in LOOPS | {"if"}:
            blocks.append(keyword)
        elif control and keyword == "end" and blocks:
            blocks.pop()
        elif analysis in points:
            if LOOPS.intersection(blocks):
                raise BudgetError(f"{name}: '{' '.join(tokens)}' sits in a loop, whose runs cannot be counted")
            points[analysis] += tran_steps(tokens, name) if analysis == "tran" else ac_steps(tokens, name)
            found[analysis] += 1
    if not any(found.values()):
        raise BudgetError(f"{name} has no tran or ac line")
    return points["tran"], points["ac"]


def time_points(deck, root=ROOT):
    """Transient time points of one run of a deck, over all its tran lines."""
    points, _ = analyses(deck, root)
    if not points:
        raise BudgetError(f"{shown(deck, root)} has no tran line")
    return points


def ac_points(deck, root=ROOT):
    """AC points of one run of a deck: each ac line's frequency points and the operating point before them."""
    return analyses(deck, root)[1]


def deck_devices(deck, root=ROOT):
    """MOS instance lines of a deck and of the files it includes from its own folder."""
    folder = Path(deck).resolve().parent
    pending = [(Path(deck).resolve(), True)]
    read = set()
    count = 0
    while pending:
        path, title = pending.pop()
        if path in read:
            continue
        read.add(path)

        control = False
        for tokens in logical_lines(path, root, title):
            keyword = tokens[0].lower()
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif control:
                continue
            elif keyword in (".include", ".inc") and len(tokens) > 1:
                target = tokens[1].strip("'\"")
                if "$" not in target and (path.parent / target).resolve().parent == folder:
                    pending.append(((path.parent / target).resolve(), False))
            elif keyword.startswith("m"):
                count += 1
            elif keyword.startswith("x"):
                words = [word for word in tokens[1:] if "=" not in word and word.lower() != "params:"]
                if words and KIT_MOS.search(words[-1]):
                    count += 1
    return count


def cell_devices(cell):
    """Devices of the cell's extracted netlist, one for each MOS finger and each MIM."""
    return sum(device.count if device.type == "mim" else device.ng * device.count for device in cell.devices)


def placed_devices(sized, name):
    """Devices of a cell with those of every cell placed in it, as its flat extraction holds them."""
    cell = sized.cell(name)
    return cell_devices(cell) + sum(placed_devices(sized, instance.cell) for instance in cell.instances)


def bench_decks(bench, root):
    """The deck of a bench, or the decks (.sp) that its command runs one after the other."""
    if "deck" in bench and "command" in bench:
        raise BudgetError(f"bench {bench['name']} has both a deck and a command")
    if "deck" in bench:
        paths = [bench["deck"]]
    elif "command" in bench:
        paths = [word for word in shlex.split(bench["command"]) if word.endswith(".sp")]
        if not paths:
            raise BudgetError(f"bench {bench['name']}: the command names 0 decks (.sp), expected one or more")
    else:
        raise BudgetError(f"bench {bench['name']} has neither a deck nor a command")

    decks = []
    for path in paths:
        deck = root / path
        if not deck.is_file():
            raise BudgetError(f"bench {bench['name']}: deck {path} not found")
        decks.append(deck)
    return tuple(decks)


def record_part(text, target):
    """The part of a unified diff that changes target, or None where it leaves it alone."""
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.startswith("+++ ") and (line[4:].split() or [""])[0] in (f"b/{target}", target):
            start = index - 1 if index and lines[index - 1].startswith("--- ") else index
            end = next((later for later in range(index + 1, len(lines)) if lines[later].startswith("--- ")
                        and later + 1 < len(lines) and lines[later + 1].startswith("+++ ")), len(lines))
            return "".join(lines[start:end])
    return None


def faulted_devices(fault, chip, cell, root):
    """Devices of the cell in the sizing record as the fault's patch leaves it."""
    name = fault.get("patch")
    if not isinstance(name, str):
        raise BudgetError(f"fault {fault['name']} gives no patch")
    path = root / name
    if not path.is_file():
        raise BudgetError(f"fault {fault['name']}: patch {name} not found")
    target = f"sizing/{chip}.json"
    part = record_part(path.read_text(), target)
    if part is None:
        return placed_devices(record.read(root / target), cell)
    tool = shutil.which("patch")
    if not tool:
        raise BudgetError(f"fault {fault['name']}: the patch command is not installed")
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / target
        copy.parent.mkdir(parents=True)
        shutil.copy(root / target, copy)
        done = subprocess.run([tool, "-p1", "--forward", "--silent"], input=part, text=True, cwd=folder,
                              capture_output=True)
        if done.returncode:
            raise BudgetError(f"fault {fault['name']}: {name} does not apply to {target}: "
                              f"{(done.stdout + done.stderr).strip()}")
        try:
            faulted = record.read(copy)
        except record.RecordError as error:
            raise BudgetError(f"fault {fault['name']}: {error}") from None
        if cell not in faulted.cells:
            raise BudgetError(f"fault {fault['name']}: the patched record has no cell {cell}")
        return placed_devices(faulted, cell)


def conditions(row):
    """Combinations of a row's `at` table, each one a run at each corner."""
    at = row.get("at", {})
    if not isinstance(at, dict):
        raise BudgetError(f"row {row['name']}: at must be a table")
    return math.prod(len(value) if isinstance(value, list) else 1 for value in at.values())


def samples(row):
    value = row.get("samples", 0)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BudgetError(f"row {row['name']}: samples = {value!r} is not a count")
    return value


def row_corners(row, corners):
    names = row.get("corners")
    if names is None:
        return None
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise BudgetError(f"row {row['name']}: unknown corners {', '.join(map(str, unknown))}")
    return list(names)


def fault_runs(bench, faults, corners):
    """The faults that rerun a bench, each once a corner unless the bench runs once."""
    once = bool(bench.get("no_corners"))
    return [(fault, row) for fault, row in faults for _ in range(1 if once else len(row_corners(row, corners) or corners))]


def bench_runs(bench, rows, faults, corners, typical):
    once = bool(bench.get("no_corners"))
    nominal = {}
    sampled = {}

    # nominal and mismatch runs
    for row in rows:
        combinations = conditions(row)
        count = samples(row)
        if count:
            names = row_corners(row, corners) or [typical(row)]
            for name in (["once"] if once else names):
                sampled[name] = max(sampled.get(name, 0), count * combinations)
        else:
            names = row_corners(row, corners) or corners
            for name in (["once"] if once else names):
                nominal[name] = max(nominal.get(name, 0), combinations)
    if not rows:
        nominal = {name: 1 for name in (["once"] if once else corners)}

    return sum(nominal.values()) + sum(sampled.values()) + len(fault_runs(bench, faults, corners))


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{BUDGETS}: {name} = {value!r} is not a positive number")
    return float(value)


def read_budget(chip, root):
    """The chip's budgets of device-points and CPU seconds, and the measured CPU per device-point of each cell,
    transient and AC."""
    data = load(root / BUDGETS, root)
    found = []
    for table in ("device_points", "cpu_seconds"):
        entries = data.get(table)
        if not isinstance(entries, dict):
            raise BudgetError(f"{BUDGETS} has no [{table}] table")
        if entries.get(chip) is None:
            raise BudgetError(f"{BUDGETS} holds no {table} budget for {chip}")
        found.append(positive(entries[chip], f"{table}.{chip}"))
    costs = data.get("cost_us", {}).get(chip)
    if not isinstance(costs, dict):
        raise BudgetError(f"{BUDGETS} has no [cost_us.{chip}] table of measured costs")
    ac_costs = data.get("ac_cost_us", {}).get(chip, {})
    if not isinstance(ac_costs, dict):
        raise BudgetError(f"{BUDGETS}: ac_cost_us.{chip} is not a table")
    return (found[0], found[1], {cell: positive(value, f"cost_us.{chip}.{cell}") for cell, value in costs.items()},
            {cell: positive(value, f"ac_cost_us.{chip}.{cell}") for cell, value in ac_costs.items()})


def plan(chip, root=ROOT):
    root = Path(root)
    configuration = root / "signoff" / f"{chip}.toml"
    if not configuration.is_file():
        raise BudgetError(f"signoff/{chip}.toml not found")
    found = entries(configuration, root, (configuration.resolve(),))
    budget, cpu_budget, costs, ac_costs = read_budget(chip, root)
    try:
        sized = record.read(root / "sizing" / f"{chip}.json")
    except record.RecordError as error:
        raise BudgetError(str(error).replace(f"{root}/", "")) from None

    corners = [corner["name"] for corner in found["corner"]]
    if not corners:
        raise BudgetError(f"signoff/{chip}.toml and its includes name no corner")
    typicals = [corner["name"] for corner in found["corner"] if corner["name"] == "tt" or corner.get("process") == "tt"]

    def typical(row):
        if not typicals:
            raise BudgetError(f"row {row['name']} has samples but no corner is typical (tt)")
        return typicals[0]

    # rows by bench
    benches = {bench["name"]: bench for bench in found["bench"]}
    rows = {name: [] for name in benches}
    absent = {}
    for row in found["spec"]:
        figure = row.get("figure")
        if not isinstance(figure, str) or "." not in figure:
            raise BudgetError(f"row {row['name']}: figure {figure!r} is not BENCH.NAME")
        prefix, measured = figure.split(".", 1)
        if prefix in benches:
            rows[prefix].append(row)
        elif measured not in LAYOUT_FIGURES:
            absent.setdefault(prefix, []).append(row["name"])
    unplanned = [f"bench {name} is not in signoff/{chip}.toml, for {'rows' if len(names) > 1 else 'row'} {', '.join(names)}"
                 for name, names in absent.items()]

    # faults by bench
    by_row = {row["name"]: row for row in found["spec"]}
    faults = {name: [] for name in benches}
    for fault in found["fault"]:
        fails = fault.get("fails", "")
        if not isinstance(fails, str) or not fails.startswith("spec:"):
            continue
        row = by_row.get(fails[len("spec:"):])
        if row is None:
            raise BudgetError(f"fault {fault['name']}: no row {fails[len('spec:'):]}")
        bench = row["figure"].split(".", 1)[0]
        if bench in faults:
            faults[bench].append((fault, row))
        else:
            unplanned.append(f"fault {fault['name']} (row {row['name']}): bench {bench} is not in signoff/{chip}.toml")

    planned = []
    for name, bench in benches.items():
        cells = {row["cell"] for row in rows[name] if "cell" in row} | ({bench["cell"]} if "cell" in bench else set())
        if len(cells) != 1:
            raise BudgetError(f"bench {name}: its rows and entry name {len(cells)} cells ({', '.join(sorted(cells))}), expected one")
        cell = cells.pop()
        if cell not in sized.cells:
            raise BudgetError(f"bench {name}: sizing/{chip}.json has no cell {cell}")

        decks = bench_decks(bench, root)
        points, ac = (sum(column) for column in zip(*(analyses(deck, root) for deck in decks)))
        if points and cell not in costs:
            raise BudgetError(f"bench {name}: {BUDGETS} has no measured cost of {cell} (cost_us.{chip}.{cell})")
        if ac and cell not in ac_costs:
            raise BudgetError(f"bench {name}: {BUDGETS} has no measured AC cost of {cell} (ac_cost_us.{chip}.{cell})")
        own = max(deck_devices(deck, root) for deck in decks)
        faulted = tuple(faulted_devices(fault, chip, cell, root) + own
                        for fault, _ in fault_runs(bench, faults[name], corners))
        planned.append(Bench(name=name, cell=cell, decks=decks, devices=placed_devices(sized, cell) + own,
                             points=points, runs=bench_runs(bench, rows[name], faults[name], corners, typical),
                             faulted=faulted, cost_us=costs.get(cell, 0.0), ac_points=ac,
                             ac_cost_us=ac_costs.get(cell, 0.0)))
    return Plan(chip=chip, budget=budget, benches=planned, unplanned=unplanned, cpu_budget=cpu_budget)


def table(plan):
    heading = ("bench", "cell", "devices", "points/run", "ac/run", "runs", "device-points", "us/point", "us/ac",
               "CPU s")
    lines = [heading] + [(bench.name, bench.cell, f"{bench.devices:,}", f"{bench.points:,}", f"{bench.ac_points:,}",
                          f"{bench.runs:,}", f"{bench.device_points:,}", f"{bench.cost_us:g}" if bench.points else "-",
                          f"{bench.ac_cost_us:g}" if bench.ac_points else "-",
                          f"{bench.cpu_s:,.0f}")
                         for bench in plan.benches]
    widths = [max(len(line[column]) for line in lines) for column in range(len(heading))]
    text = []
    for line in lines:
        text.append("  ".join(field.ljust(width) if column < 2 else field.rjust(width)
                              for column, (field, width) in enumerate(zip(line, widths))).rstrip())

    verdict = "over budget" if plan.over else "within budget"
    text.append(f"{plan.chip}: {plan.total:,} device-points of {plan.budget:,.0f} ({plan.total / plan.budget:.0%}) and "
                f"{plan.cpu_s:,.0f} CPU s of {plan.cpu_budget:,.0f} ({plan.cpu_s / plan.cpu_budget:.0%}), {verdict}")
    text.extend(f"not planned: {item}" for item in plan.unplanned)
    return "\n".join(text)


def main(arguments=None, root=ROOT):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m anapathsizer.budget CHIP", file=sys.stderr)
        return 2
    try:
        planned = plan(arguments[0], root)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    print(table(planned))
    return 1 if planned.over else 0


if __name__ == "__main__":
    raise SystemExit(main())
