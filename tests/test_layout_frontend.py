"""The SG13G2 frontend generator, run twice on the committed record: equal shapes, ports labelled, centroids on
the array's centre, each phase's branches matched, and one line when a cell it places is missing."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from anapathsizer import record  # noqa: E402
from anapathsizer.layout import centroid, run  # noqa: E402
from anapathsizer.layout.sg13g2 import frontend as plan  # noqa: E402
from test_layout_sg13g2 import labels  # noqa: E402

RECORD = ROOT / "sizing" / "sg13g2.json"
GENERATORS = ROOT / "anapathsizer" / "layout" / "sg13g2"
PORTS = record.read(RECORD).cell("frontend").ports


def draw(cell, folder):
    command = ["klayout", "-zz", "-r", str(GENERATORS / f"{cell}.py"), "-rd", f"record={RECORD}",
               "-rd", f"gds={folder / f'{cell}.gds'}", "-rd", f"lef={folder / f'{cell}.lef'}"]
    return subprocess.run(command, cwd=ROOT, env=run.environment("ihp-sg13g2"), capture_output=True, text=True,
                          timeout=600)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Two folders, each with the halves, divider4 and a frontend drawn from them."""
    folders = []
    for name in ("first", "second"):
        folder = tmp_path_factory.mktemp(name)
        for cell in ("bootsw_half", "divider4"):
            done = draw(cell, folder)
            assert done.returncode == 0, done.stderr
        done = draw("frontend", folder)
        assert done.returncode == 0, done.stderr
        folders.append((folder, done.stdout))
    return folders


def shapes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("frontend")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[(info.layer, info.datatype)] = db.Region(top.begin_shapes_rec(index))
    return found


def test_two_runs_give_equal_shapes(built):
    (first, _), (second, _) = built
    one, two = shapes(first / "frontend.gds"), shapes(second / "frontend.gds")
    assert sorted(one) == sorted(two)
    for layer in one:
        assert (one[layer] ^ two[layer]).is_empty(), layer
    assert (first / "frontend.lef").read_text() == (second / "frontend.lef").read_text()


def test_every_port_is_labelled_and_in_the_lef(built):
    folder, _ = built[0]
    found = labels(folder / "frontend.gds")
    assert sorted(found) == sorted(PORTS), found
    pins = [line.split()[1] for line in (folder / "frontend.lef").read_text().splitlines() if line.startswith("  PIN ")]
    assert pins == PORTS


def test_the_centroids_sit_on_the_array_centre(built):
    folder, _ = built[0]
    rows = centroid.check(folder / "frontend.gds", "frontend", centroid.routing_pitch("sg13g2"))
    assert len(rows) == 8 and all(row.passed for row in rows)
    assert centroid.worst(rows).offset < 1e-3


def test_each_phase_reaches_its_halves_with_equal_length(built):
    _, printed = built[0]
    lengths = {net: float(value) for net, value in re.findall(r"frontend: (P[0-3][ab]) branch ([0-9.]+) um", printed)}
    assert sorted(lengths) == [f"P{phase}{half}" for phase in range(4) for half in "ab"], printed
    for phase in range(4):
        assert abs(lengths[f"P{phase}a"] - lengths[f"P{phase}b"]) <= plan.RULES.pitch + 1e-6, lengths


def test_a_missing_half_stops_the_drawing(tmp_path):
    done = draw("frontend", tmp_path)
    assert done.returncode != 0
    errors = [line for line in done.stderr.splitlines() if line.startswith("ERROR")]
    assert errors and "bootsw_half is not drawn yet" in errors[0], done.stderr
