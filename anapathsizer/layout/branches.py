"""The frontend's phase branches as its generator routed them: each phase's two branches within one grid step."""

import dataclasses
import json
import math
from pathlib import Path

PHASES = ("P0", "P1", "P2", "P3")
HALVES = ("a", "b")
SLACK = 1e-6      # um


class BranchError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    phase: str
    upper: float      # um, to the upper row's half
    lower: float      # um, to the lower row's half
    passed: bool

    @property
    def difference(self):
        return abs(self.upper - self.lower)


def read(path):
    """(pitch, {branch: length}) in um from the generator's frontend.routes.json."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise BranchError(f"no branch lengths at {path} ({error.strerror or error}); `make gds` writes them") from None
    except json.JSONDecodeError as error:
        raise BranchError(f"{path} is not JSON ({error})") from None
    try:
        pitch = data["pitch_um"]
        lengths = dict(data["branches_um"])
    except (KeyError, TypeError, ValueError):
        raise BranchError(f"{path} gives no pitch_um and branches_um") from None
    for name, value in [("pitch_um", pitch)] + list(lengths.items()):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BranchError(f"{path}: {name} is {value!r}, not a positive length")
    return float(pitch), {name: float(value) for name, value in lengths.items()}


def check(pitch, lengths):
    """One row per phase; a phase whose branches differ by more than the pitch fails."""
    missing = [f"{phase}{half}" for phase in PHASES for half in HALVES if f"{phase}{half}" not in lengths]
    if missing:
        raise BranchError(f"no length of branch {', '.join(missing)}")
    rows = []
    for phase in PHASES:
        upper, lower = lengths[f"{phase}a"], lengths[f"{phase}b"]
        rows.append(Row(phase, upper, lower, abs(upper - lower) <= pitch + SLACK))
    return rows


def table(rows, pitch):
    lines = ["| phase | to the upper half um | to the lower half um | difference um | limit um |",
             "|---|---:|---:|---:|---:|"]
    for row in rows:
        lines.append(f"| {row.phase} | {row.upper:.2f} | {row.lower:.2f} | {row.difference:.2f} | {pitch:.2f} |")
    return lines
