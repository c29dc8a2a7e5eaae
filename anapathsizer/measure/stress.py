"""Largest terminal voltage across any MOS of the cell under test, and the ngspice run that writes its raw file."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .waveforms import MeasureError, fail, run

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
GROUND = {"0", "gnd"}
PAIRS = (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2))
INSTANCE = "xdut"
USAGE = "usage: python3 -m anapathsizer.measure.stress [FOLDER] or --bench DECK [--bench DECK ...] [FOLDER]"
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
NGSPICE_ERROR = re.compile(r"(?i)^\s*(error|fatal)\b.*:|simulation\(s\) aborted|interrupted due to|timestep too small")
SAVES_PER_LINE = 8


def spice_lines(path, title=False):
    """Logical lines of a SPICE file, continuations joined and comments dropped, as token lists."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    lines = []
    for raw in text.splitlines()[1 if title else 0:]:
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{Path(path).name} starts with a continuation line")
            lines[-1].extend(line[1:].split())
        else:
            lines.append(line.split())
    return lines


def subcircuits(lines):
    found = {}
    body = None
    for tokens in lines:
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            ports = [token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            body = []
            found[tokens[1].lower()] = (ports, body)
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body.append(tokens)
    return found


def instance_parts(tokens):
    """Nets and model of an instance line, without its parameters."""
    words = [token for token in tokens[1:] if "=" not in token]
    return [word.lower() for word in words[:-1]], words[-1].lower() if words else ""


def mos_devices(cells, name, nets, prefix, label, depth=0):
    """(device, [drain, gate, source] vector names or None for ground) of every MOS below a subcircuit."""
    if depth > 20:
        raise MeasureError(f"subcircuit {name} contains itself")
    ports, body = cells[name]

    def vector(net):
        if net in nets:
            return nets[net]
        return None if net in GROUND else f"{prefix}.{net}"

    devices = []
    for tokens in body:
        if tokens[0][0].lower() not in "xm":
            continue
        lowered = [token.lower() for token in tokens]
        if any(model in lowered for model in MOS_MODELS):
            if len(tokens) < 6 or lowered[5] not in MOS_MODELS:
                raise MeasureError(f"cannot read the MOS line '{' '.join(tokens)}'")
            devices.append((label + tokens[0], [vector(net) for net in lowered[1:4]]))
            continue
        instance_nets, model = instance_parts(tokens)
        if model in cells:
            inner_ports = cells[model][0]
            if len(instance_nets) != len(inner_ports):
                raise MeasureError(f"{tokens[0]} has {len(instance_nets)} nets, {model} has {len(inner_ports)} ports")
            mapping = {port: vector(net) for port, net in zip(inner_ports, instance_nets)}
            devices += mos_devices(cells, model, mapping, f"{prefix}.{tokens[0].lower()}",
                                   f"{label}{tokens[0]}.", depth + 1)
    return devices


def cell_under_test(deck, netlist):
    instance = [tokens for tokens in spice_lines(deck, title=True) if tokens[0].lower() == INSTANCE]
    if len(instance) != 1:
        raise MeasureError(f"{deck.name} has {len(instance)} instances named {INSTANCE}, expected one")
    top_nets, name = instance_parts(instance[0])
    cells = subcircuits(spice_lines(netlist))
    if name not in cells:
        raise MeasureError(f"{netlist.name} has no subcircuit {name}, the cell of {INSTANCE}")
    ports = cells[name][0]
    if len(top_nets) != len(ports):
        raise MeasureError(f"{INSTANCE} has {len(top_nets)} nets, {name} has {len(ports)} ports")
    nets = {port: None if net in GROUND else net for port, net in zip(ports, top_nets)}
    devices = mos_devices(cells, name, nets, INSTANCE, "")
    if not devices:
        raise MeasureError(f"no MOS of {', '.join(sorted(MOS_MODELS))} in {name}")
    return devices


def read_raw(path):
    """Plots of a binary raw file, each as (time, {node: voltage})."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise MeasureError(f"{Path(path).name} is not a binary raw file or is cut short")
        header = data[position:marker].decode("ascii", "replace").splitlines()
        if not header or not header[0].startswith("Title:"):
            raise MeasureError(f"{Path(path).name}: garbled plot header at byte {position}")
        fields, names = {}, []
        for line in header:
            if line[:1].isspace():
                parts = line.split()
                if len(parts) < 3:
                    raise MeasureError(f"{Path(path).name}: garbled variable line '{line.strip()}'")
                names.append((parts[1].lower(), parts[2].lower()))
            else:
                key, _, value = line.partition(":")
                fields[key.strip()] = value.strip()
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{Path(path).name}: the plot header lacks its variable or point count")
        if "complex" in fields.get("Flags", "").lower():
            raise MeasureError(f"{Path(path).name}: complex data, a transient was expected")
        if len(names) != count or points < 1 or names[0][1] != "time":
            raise MeasureError(f"{Path(path).name}: garbled plot header ({len(names)} of {count} variables, {points} points)")

        start = marker + len(b"Binary:\n")
        size = count * points * 8
        if len(data) < start + size:
            raise MeasureError(f"{Path(path).name} is cut short")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start).reshape(points, count)
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{Path(path).name}: holds nan or inf")
        voltages = {}
        for column, (name, kind) in enumerate(names):
            if kind == "voltage":
                node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
                voltages[node] = values[:, column]
        plots.append((values[:, 0], voltages))
        position = start + size
    if not plots:
        raise MeasureError(f"{Path(path).name} is empty")
    return plots


def measure(folder, netlist=None, deck="run.sp", raw="stress.raw"):
    devices = cell_under_test(folder / deck, Path(netlist) if netlist else folder / "cells.spice")
    plots = read_raw(folder / raw)

    worst = (-1.0, "", "", 0.0, 0, [])
    for number, (time, voltages) in enumerate(plots, start=1):
        zero = np.zeros_like(time)
        for device, nets in devices:
            missing = [net for net in nets if net is not None and net not in voltages]
            if missing:
                raise MeasureError(f"{device}: no vector v({missing[0]}) in stress.raw")
            levels = [zero if net is None else voltages[net] for net in nets]
            for pair, first, second in PAIRS:
                across = np.abs(levels[first] - levels[second])
                index = int(np.argmax(across))
                if across[index] > worst[0]:
                    worst = (float(across[index]), device, pair, float(time[index]), number, nets)

    # Extraction renumbers the devices, so the worst one is also named by its drain, gate and source nets.
    value, device, pair, when, number, nets = worst
    where = f" in plot {number}" if len(plots) > 1 else ""
    terminals = " ".join(f"{terminal}={net or '0'}" for terminal, net in zip("dgs", nets))
    return [("max_v", value), f"worst pair: {device} {pair} {value:.3f} V at {when * 1e9:.3f} ns{where}",
            f"worst device: {device} {terminals}"]


def saved_nets(bench, netlist):
    devices = cell_under_test(Path(bench), Path(netlist))
    return sorted({net for _, nets in devices for net in nets if net is not None})


def parameter_names(path):
    return {name.lower() for tokens in spice_lines(path) if tokens[0].lower() == ".param"
            for name, _ in ASSIGNMENT.findall(" ".join(tokens[1:]))}


def bench_lines(path, title=True, parents=()):
    """The deck's lines with its .include files read in, less its title and .end."""
    if len(parents) > 20:
        raise MeasureError(f"{path} includes itself")
    lines = []
    for tokens in spice_lines(path, title):
        keyword = tokens[0].lower()
        if keyword.startswith(".inc") and len(tokens) == 2:
            lines += bench_lines(path.parent / tokens[1].strip("'\""), False, (*parents, path))
        elif keyword != ".end":
            lines.append(" ".join(tokens))
    return lines


def without_parameters(line, names):
    """A .param line less its assignments to names, or as it stands where it makes none."""
    assignments = ASSIGNMENT.findall(line[len(".param"):])
    kept = [f"{name}={value}" for name, value in assignments if name.lower() not in names]
    if len(kept) == len(assignments):
        return [line]
    return [".param " + " ".join(kept)] if kept else []


def run_deck(bench, header, netlist, nets):
    """The bench with the corner's header and the netlist, saving only the nets in nets."""
    bench = Path(bench)
    lines = []
    # Drop the deck's own values of the corner's parameters, since the header comes first and ngspice keeps the last value.
    corner = parameter_names(header)
    for line in bench_lines(bench):
        lines += without_parameters(line, corner) if line.lower().startswith(".param ") else [line]

    starts = [index for index, line in enumerate(lines) if line.lower() == ".control"]
    if not starts:
        raise MeasureError(f"{bench.name} has no .control block")
    saves = [f"save {' '.join(nets[start:start + SAVES_PER_LINE])}" for start in range(0, len(nets), SAVES_PER_LINE)]
    lines[starts[0] + 1:starts[0] + 1] = saves

    title = bench.read_text().partition("\n")[0]
    return "\n".join([title, f'.include "{Path(header).absolute()}"', f'.include "{Path(netlist).absolute()}"', *lines, ".end"]) + "\n"


def simulate(benches, folder):
    """Runs each bench in turn, saving only the MOS terminal nets, and measures its raw file, which is kept under
    the bench's name. The worst pair over every bench is the figure, and each bench's own largest voltage is
    printed beside it."""
    places = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("header", "netlist")}
    for name, place in places.items():
        if not place:
            raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise MeasureError("ngspice is not on the PATH")
    stems = [Path(bench).stem for bench in benches]
    if len(set(stems)) != len(stems):
        raise MeasureError(f"two benches share a name: {' '.join(stems)}")

    results = [simulate_one(Path(bench), stem, folder, places, ngspice) for bench, stem in zip(benches, stems)]
    worst = max(range(len(results)), key=lambda index: results[index][0][1])
    figures = [("max_v", results[worst][0][1])]
    figures += [f"{stems[worst]}: {line}" for line in results[worst][1:]]
    figures += [(f"{stem}_max_v", result[0][1]) for stem, result in zip(stems, results)]
    return figures


def simulate_one(bench, stem, folder, places, ngspice):
    nets = saved_nets(bench, places["netlist"])
    deck, kept = folder / f"{stem}.sp", folder / f"{stem}.raw"
    deck.write_text(run_deck(bench, places["header"], places["netlist"], nets))
    raw, log = folder / "stress.raw", folder / f"{stem}.log"
    raw.unlink(missing_ok=True)
    kept.unlink(missing_ok=True)

    # stdbuf keeps a message on stderr from landing inside a line of stdout.
    with open(log, "wb") as stream:
        done = subprocess.run(["stdbuf", "-oL", ngspice, "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
    marked = [line.strip() for line in log.read_text(errors="replace").splitlines() if NGSPICE_ERROR.search(line)]
    if marked:
        raise MeasureError(f"ngspice: {marked[0]} (see {log})")
    if done.returncode:
        raise MeasureError(f"ngspice exited with status {done.returncode} (see {log})")
    if not raw.exists():
        raise MeasureError(f"ngspice wrote no {raw.name} (see {log})")
    raw.replace(kept)
    return measure(folder, places["netlist"], deck.name, kept.name)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--bench"]:
        benches = []
        while argv[:1] == ["--bench"] and len(argv) > 1:
            benches.append(Path(argv[1]))
            argv = argv[2:]
        if len(argv) > 1 or "--bench" in argv:
            return fail("stress", USAGE)
        return run(lambda folder: simulate(benches, folder), "stress", argv)
    netlist = None if argv else os.environ.get("SIGNOFF_NETLIST")
    return run(lambda folder: measure(folder, netlist), "stress", argv)


if __name__ == "__main__":
    sys.exit(main())
