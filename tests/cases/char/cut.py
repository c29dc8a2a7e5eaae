"""Cuts the excerpt tests/cases/char/CHIP/CORNER.json out of build/char for the unit tests."""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
CHIPS = {"sg13g2": 1.2, "sky130": 1.8}
CORNERS = ("tt", "ss_hot")
FRACTIONS = (0, 0.5, 0.75, 0.875, 1.0, 1.25, 1.5)


def commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if described.returncode != 0:
        sys.exit(f"cut: git describe failed: {described.stderr.strip()}")
    return described.stdout.strip()


def columns(vgs, vdd):
    picked = []
    for fraction in FRACTIONS:
        index = min(range(len(vgs)), key=lambda point: abs(vgs[point] - fraction * vdd))
        if abs(vgs[index] - fraction * vdd) > 1e-6:
            sys.exit(f"cut: VGS = {fraction * vdd:g} is not on the table's grid")
        picked.append(index)
    return picked


def excerpt(table, vdd, made):
    keep = columns(table["ron"]["nmos"]["vgs"], vdd)
    cut = {"excerpt": made, **table}
    for role in ("nmos", "pmos"):
        ron = cut["ron"][role]
        ron["vgs"] = [ron["vgs"][index] for index in keep]
        ron["ohm_um"] = [[row[index] for index in keep] for row in ron["ohm_um"]]
        gmid = cut["gmid"][role]
        gmid["vgs"] = [gmid["vgs"][index] for index in keep]
        for name in ("gm_id", "id_w", "gds_w"):
            gmid[name] = [[row[index] for index in keep] for row in gmid[name]]
    return cut


def main():
    made = (f"excerpt of build/char/CHIP/CORNER.json made at commit {commit()}, cut by "
            f"python3 tests/cases/char/cut.py (VGS at {', '.join(f'{fraction:g}' for fraction in FRACTIONS)} VDD, every VBS and length)")
    for chip, vdd in CHIPS.items():
        for corner in CORNERS:
            source = ROOT / "build" / "char" / chip / f"{corner}.json"
            if not source.is_file():
                sys.exit(f"cut: no {source.relative_to(ROOT)}; run python3 -m anapathsizer.characterise specs/{chip}.toml first")
            table = json.loads(source.read_text())
            target = HERE / chip / f"{corner}.json"
            target.parent.mkdir(exist_ok=True)
            target.write_text(json.dumps(excerpt(table, vdd, made), indent=1) + "\n")
            print(f"cut: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
