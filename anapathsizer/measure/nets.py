"""Wiring capacitance of named nets in an extracted netlist as signoff writes it."""

import math
import re
import sys
from pathlib import Path

from .waveforms import MeasureError

USAGE = "usage: python3 -m anapathsizer.measure.nets NETLIST NET [NET ...]"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)

# The R/C extraction names a net's pieces NET__labelNxtM, NET__labelNxnM or NET__a_X_YtM (Magic's own name of an
# unlabelled shape, whose layer prefix may be another than a_); a net drawn in one piece keeps its plain name.
PIECE = re.compile(r"(?P<net>.+?)__(?:label\d+x|[a-z][a-z0-9]*_n?\d+_n?\d+)[tn]\d+", re.IGNORECASE)


def net_of(node):
    """The net a node belongs to, in lower case, as SPICE does not tell case apart."""
    piece = PIECE.fullmatch(node)
    if piece:
        return piece.group("net").lower()
    if "__" in node:
        raise MeasureError(f"node {node} is neither a plain net nor a piece NET__labelNxtM")
    return node.lower()


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def read(path):
    """Nets with a node in the netlist's .subckt, and its capacitors as (net, net, farads)."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")

    # logical lines, continuations joined
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path.name} line {number}: a continuation with nothing before it")
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((number, line.split()))

    nets = set()
    capacitors = []
    inside = found = False
    for number, tokens in lines:
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if found:
                raise MeasureError(f"{path.name} line {number}: a second .subckt, where a flat netlist has one")
            if len(tokens) < 3:
                raise MeasureError(f"{path.name} line {number}: a .subckt without ports")
            nets.update(net_of(port) for port in tokens[2:])
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            continue
        elif keyword[0] == "c":
            value = farads(tokens[3]) if len(tokens) == 4 else None
            if value is None or value < 0:
                raise MeasureError(f"{path.name} line {number}: cannot read the capacitor '{' '.join(tokens)}'")
            ends = (net_of(tokens[1]), net_of(tokens[2]))
            nets.update(ends)
            capacitors.append((*ends, value))
        elif keyword[0] == "r" and len(tokens) >= 3:
            nets.update(net_of(node) for node in tokens[1:3])
        elif keyword[0] == "x":
            words = [token for token in tokens[1:] if "=" not in token]
            nets.update(net_of(node) for node in words[:-1])
    if not found:
        raise MeasureError(f"{path.name} holds no .subckt")
    return nets, capacitors


def wiring(path, names):
    """Each net's capacitance in F: every capacitor with a terminal on it, once, whatever is at the other end."""
    nets, capacitors = read(path)
    totals = {}
    for name in names:
        net = name.lower()
        if net not in nets:
            raise MeasureError(f"{Path(path).name} has no node of net {name}")
        totals[name] = sum(value for first, second, value in capacitors if net in (first, second))
    return totals


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        totals = wiring(argv[0], argv[1:])
    except MeasureError as error:
        print(f"nets failed: {error}".replace(" = ", " is "), file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"c_{name.lower()}_ff = {value * 1e15:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
