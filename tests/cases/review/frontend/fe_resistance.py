"""DC resistances and wiring capacitances of the R/C-extracted frontend, from the netlist that a fe_phases run keeps.

    python3 tests/cases/review/frontend/fe_resistance.py build/review/fe_phases_tt/spec/fe_phases/tt/cells.spice

and, with --half, the same supply resistances inside bootsw_half alone, from the netlist of a run that holds it:

    python3 tests/cases/review/frontend/fe_resistance.py --half build/review/tt_rows/spec/half_edges/tt/cells.spice

Each resistance is solved over the net's own resistor network, from the port (the net's plain node) or between two
pieces; resistors above 1 Mohm, which join separate pieces of a rail, are left out. The halves and their nets are
found as fe_phases finds them.
"""

import collections
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from fe_phases import PATHS, channel, mos_devices, net, probes  # noqa: E402

OPEN = 1e6      # ohm


def networks(netlist):
    """{net: [(piece, piece, ohm)]} of the resistors inside each net, and {net: {net: farads}} of the capacitors."""
    resistors, couplings = collections.defaultdict(list), collections.defaultdict(collections.Counter)
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if line.startswith("R") and len(words) >= 4 and net(words[1]) == net(words[2]):
            resistors[net(words[1])].append((words[1], words[2], float(words[3])))
        elif line.startswith("C") and len(words) >= 4:
            first, second, farads = net(words[1]), net(words[2]), float(words[3])
            couplings[first][second] += farads
            couplings[second][first] += farads
    return resistors, couplings


class Network:
    """Resistances between pieces of one net, from the inverse of its conductance matrix with the port grounded."""

    def __init__(self, edges, port):
        pieces = sorted({piece for a, b, _ in edges for piece in (a, b)})
        self.index = {piece: number for number, piece in enumerate(pieces)}
        conductance = np.zeros((len(pieces), len(pieces)))
        for a, b, ohm in edges:
            if 0 < ohm <= OPEN:
                i, j = self.index[a], self.index[b]
                conductance[i, i] += 1 / ohm
                conductance[j, j] += 1 / ohm
                conductance[i, j] -= 1 / ohm
                conductance[j, i] -= 1 / ohm
        ground = self.index[port]
        self.kept = [number for number in range(len(pieces)) if number != ground]
        self.position = {number: k for k, number in enumerate(self.kept)}
        self.impedance = np.linalg.inv(conductance[np.ix_(self.kept, self.kept)] + 1e-12 * np.eye(len(self.kept)))

    def _z(self, first, second):
        i, j = (self.position.get(self.index[piece]) for piece in (first, second))
        return 0.0 if i is None or j is None else self.impedance[i, j]

    def between(self, first, second):
        return self._z(first, first) + self._z(second, second) - 2 * self._z(first, second)


def report(netlist):
    resistors, couplings = networks(netlist)
    halves, phases = probes(netlist)
    devices = mos_devices(netlist)
    lines = []

    # supplies: from the port to the sources of each half's output inverter and of each phase's output stage
    for rail in ("VDD", "VSS"):
        network = Network(resistors[rail], rail)
        for half, nets in halves.items():
            lines.append(f"{rail.lower()}_port_to_{half.lower()}_ohm = {network.between(rail, nets[rail.lower()]):.3f}")
        for phase, nets in phases.items():
            lines.append(f"{rail.lower()}_port_to_divider_{phase.lower()}_ohm = "
                         f"{network.between(rail, nets[rail.lower()]):.3f}")

    # RF: from the port to the drains of each half's M0, averaged over its fingers' pieces
    network = Network(resistors["RF"], "RF")
    for half, nets in halves.items():
        gate = net(nets["g"])
        drains = {channel(d, "RF") for d in devices if net(d[1]) == gate and channel(d, "RF")}
        values = [network.between("RF", piece) for piece in drains]
        lines.append(f"rf_port_to_{half.lower()}_ohm = {np.mean(values):.3f}")

    # BB: from each half's M0 to the five nearest fixed C_BB units (its own block), and between a path's two halves
    units = collections.defaultdict(list)
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if line.startswith("X") and "cap_cmim" in words and "w=24.6u" in words:
            units[net(words[1])].append(words[1])
    for path in PATHS:
        network = Network(resistors[path], path)
        pair = [half for half in halves if half.startswith(path)]
        for half in pair:
            values = sorted(network.between(halves[half]["bb"], unit) for unit in units[path])
            lines.append(f"{half.lower()}_m0_to_own_cbb_ohm = {np.mean(values[:5]):.3f}")
        lines.append(f"{path.lower()}_m0_to_m0_ohm = {network.between(halves[pair[0]]['bb'], halves[pair[1]]['bb']):.3f}")

    # phases: from the divider's output node to each half's CLK at its first inverter
    for phase, nets in phases.items():
        name = phase.lower()
        network = Network(resistors[name], nets["out"])
        for half, inner in halves.items():
            if inner["phase"] == name:
                lines.append(f"{name}_out_to_{half.lower()}_clk_ohm = {network.between(nets['out'], inner['clk']):.3f}")

    # wiring capacitance of the signal nets, in all and to each other named net
    named = ["RF", *PATHS, "p0", "p1", "p2", "p3", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VDD", "VSS"]
    for first in ["RF", *PATHS, "p0", "p1", "p2", "p3"]:
        total = sum(couplings[first].values())
        lines.append(f"{first.lower()}_wiring_ff = {total * 1e15:.1f}")
        for second in named:
            if second != first and couplings[first][second] * 1e15 >= 1.0:
                lines.append(f"{first.lower()}_to_{second.lower()}_ff = {couplings[first][second] * 1e15:.1f}")
    return lines


def half_report(netlist):
    """From bootsw_half's own VDD and VSS ports to the sources of its output inverter (gate CKB), least and most."""
    text = Path(netlist).read_text()
    body = text.split(".subckt bootsw_half", 1)[1].split(".ends", 1)[0]
    with tempfile.TemporaryDirectory() as folder:
        half = Path(folder) / "bootsw_half.spice"
        half.write_text(".subckt bootsw_half" + body + ".ends\n")
        resistors, _ = networks(half)
        devices = mos_devices(half)
    lines = []
    for rail in ("VDD", "VSS"):
        pieces = {channel(d, rail) for d in devices if net(d[1]) == "ckb" and channel(d, rail)}
        network = Network(resistors[rail], rail)
        values = [network.between(rail, piece) for piece in pieces]
        lines.append(f"half_{rail.lower()}_port_to_output_inverter_ohm = {min(values):.3f} to {max(values):.3f}")
    return lines


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--half":
        print("\n".join(half_report(sys.argv[2])))
    elif len(sys.argv) == 2:
        print("\n".join(report(sys.argv[1])))
    else:
        sys.exit("usage: python3 fe_resistance.py [--half] NETLIST")
