"""The frontend's common-centroid check on small GDS files drawn here, and check-layout on the repository."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from anapathsizer import cli  # noqa: E402
from anapathsizer.layout import centroid  # noqa: E402

STEP = 0.55       # um
DBU = 0.001       # um
HALF_W, HALF_H, HALF_GAP = 4.0, 6.0, 1.0
UNIT_SIZE, UNIT_PITCH = 2.0, 3.0
UNITS_AT = (30.0, 0.0)


def halves():
    """Paths 0 1 2 3 over 3 2 1 0, as [path, x, y] with x and y the lower left corner in um."""
    pitch = HALF_W + HALF_GAP
    top = [[str(path), path * pitch, HALF_H + HALF_GAP] for path in range(4)]
    bottom = [[str(path), (3 - path) * pitch, 0.0] for path in range(4)]
    return top + bottom


def units(ring=True):
    """Two rows of C_BB units for paths 0 1 2 3 over 3 2 1 0, with a ring of dummies around them if asked."""
    placed = [[str(path), (path + 1) * UNIT_PITCH, 2 * UNIT_PITCH] for path in range(4)]
    placed += [[str(3 - path), (path + 1) * UNIT_PITCH, UNIT_PITCH] for path in range(4)]
    if ring:
        for column in range(6):
            for row in range(4):
                if column in (0, 5) or row in (0, 3):
                    placed.append(["dummy", column * UNIT_PITCH, row * UNIT_PITCH])
    return placed


def shifted(placed, path, dx):
    """The upper half of a path moved dx um along x; the inner halves can move a few um without growing the array."""
    moved = [list(item) for item in placed]
    for item in moved:
        if item[0] == str(path) and item[2] > 0:
            item[1] += dx
            return moved
    raise AssertionError(f"no upper half of path {path}")


def write(path, half_places, unit_places, top="frontend"):
    layout = db.Layout()
    layout.dbu = DBU
    frontend = layout.create_cell(top)
    half = layout.create_cell(centroid.HALF)
    half.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, HALF_W, HALF_H))
    unit = layout.create_cell(centroid.UNIT)
    unit.shapes(layout.layer(36, 0)).insert(db.DBox(0, 0, UNIT_SIZE, UNIT_SIZE))

    # the units go one level down, as in an array cell of their own
    array = layout.create_cell("cbb_array")
    frontend.insert(db.DCellInstArray(array.cell_index(), db.DTrans(db.DVector(*UNITS_AT))))
    for parent, cell, places in ((frontend, half, half_places), (array, unit, unit_places)):
        for label, x, y in places:
            instance = parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
            if label is not None:
                instance.set_property(centroid.PATH_KEY, label)

    layout.write(str(path))
    return path


def check(tmp_path, half_places=None, unit_places=None, **options):
    gds = write(tmp_path / "frontend.gds", halves() if half_places is None else half_places,
                units() if unit_places is None else unit_places, **options)
    return centroid.check(gds, "frontend", STEP)


def refused(tmp_path, words, half_places=None, unit_places=None):
    with pytest.raises(centroid.CentroidError) as caught:
        check(tmp_path, half_places, unit_places)
    message = str(caught.value)
    assert "\n" not in message
    for word in words:
        assert word in message, message


def test_a_symmetric_frontend_passes(tmp_path):
    rows = check(tmp_path)
    assert [(row.part, row.path) for row in rows] == [(part, path) for part in ("M0", "C_BB") for path in range(4)]
    assert all(row.passed for row in rows)
    assert max(abs(row.x) + abs(row.y) + row.offset for row in rows) < 1e-9


@pytest.mark.parametrize("past, passed", [(1, False), (-1, True)])
def test_one_dbu_either_side_of_the_step(tmp_path, past, passed):
    # the centroid moves half as far as the one half
    rows = check(tmp_path, shifted(halves(), 1, 2 * (STEP + past * DBU)))
    row = centroid.worst(rows)
    assert (row.part, row.path, row.passed) == ("M0", 1, passed)
    assert row.offset == pytest.approx(STEP + past * DBU)
    assert row.x == pytest.approx(row.offset) and row.y == pytest.approx(0)
    assert [other.passed for other in rows if other is not row] == [True] * 7


@pytest.mark.parametrize("large, small", [(1, 2), (2, 1)])
def test_the_worst_row_whichever_path_carries_it(tmp_path, large, small):
    placed = shifted(shifted(halves(), large, 2 * 0.9), small, 2 * 0.7)
    rows = check(tmp_path, placed)
    assert (centroid.worst(rows).path, centroid.worst(rows).offset) == (large, pytest.approx(0.9))
    assert [row.path for row in rows if not row.passed] == sorted([large, small])


def test_dummies_count_for_the_array_centre_but_not_as_a_path(tmp_path):
    # a dummy column on the left alone moves the C_BB array centre half a pitch left
    placed = units(ring=False) + [["dummy", 0.0, UNIT_PITCH], ["dummy", 0.0, 2 * UNIT_PITCH]]
    rows = check(tmp_path, unit_places=placed)
    capacitors = [row for row in rows if row.part == "C_BB"]
    assert [row.path for row in capacitors] == [0, 1, 2, 3]
    assert [row.x for row in capacitors] == pytest.approx([UNIT_PITCH / 2] * 4)
    assert not any(row.passed for row in capacitors)
    assert all(row.passed for row in rows if row.part == "M0")


def test_a_path_with_a_half_missing(tmp_path):
    refused(tmp_path, ["path 2 has 1 bootsw_half instances, not 2"], half_places=halves()[:-2] + halves()[-1:])


def test_no_frontend_top_cell(tmp_path):
    gds = write(tmp_path / "frontend.gds", halves(), units(), top="bootsw_pair")
    with pytest.raises(centroid.CentroidError, match="has no top cell frontend"):
        centroid.check(gds, "frontend", STEP)


def test_a_missing_file(tmp_path):
    with pytest.raises(centroid.CentroidError, match="no layout at"):
        centroid.check(tmp_path / "frontend.gds", "frontend", STEP)


def test_a_garbled_file(tmp_path):
    gds = tmp_path / "frontend.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(centroid.CentroidError, match="is not a GDS file"):
        centroid.check(gds, "frontend", STEP)


def test_a_cut_gds_file(tmp_path):
    gds = write(tmp_path / "frontend.gds", halves(), units())
    gds.write_bytes(gds.read_bytes()[:300])
    with pytest.raises(centroid.CentroidError, match="can't be read"):
        centroid.check(gds, "frontend", STEP)


@pytest.mark.parametrize("kind", ["half", "unit"])
def test_no_instance_of_a_kind(tmp_path, kind):
    if kind == "half":
        refused(tmp_path, ["no bootsw_half instance"], half_places=[])
    else:
        refused(tmp_path, ["no cbb_unit instance"], unit_places=[])


@pytest.mark.parametrize("label, words", [("4", ["names path 4", "outside 0..3"]), ("-1", ["'-1'", "not a path index"]),
                                          ("one", ["'one'", "not a path index"]), (None, ["no path property"]),
                                          ("dummy", ["marked dummy"])])
def test_a_bad_half_property(tmp_path, label, words):
    placed = halves()
    placed[0][0] = label
    refused(tmp_path, ["bootsw_half"] + words, half_places=placed)


def test_a_path_without_a_unit(tmp_path):
    placed = [item for item in units() if item[0] != "3"]
    refused(tmp_path, ["path 3 has no cbb_unit instance"], unit_places=placed)


def test_unequal_unit_counts(tmp_path):
    placed = units() + [["1", 7 * UNIT_PITCH, 0.0]]
    refused(tmp_path, ["unequal numbers of cbb_unit", "path 1: 3", "path 0: 2"], unit_places=placed)


def test_the_step_must_be_positive(tmp_path):
    gds = write(tmp_path / "frontend.gds", halves(), units())
    with pytest.raises(centroid.CentroidError, match="positive step"):
        centroid.check(gds, "frontend", 0)


def test_a_kit_without_a_routing_table():
    with pytest.raises(centroid.CentroidError, match="no routing rule table for nokit"):
        centroid.routing_pitch("nokit")


def test_the_table():
    rows = [centroid.Row("M0", 0, 0.0, 0.0, 0.0, True), centroid.Row("C_BB", 3, -0.3, 0.4, 0.5, True)]
    assert centroid.table(rows, STEP) == ["| part | path | x um | y um | offset um | limit um |",
                                          "|---|---:|---:|---:|---:|---:|",
                                          "| M0 | 0 | 0.000 | 0.000 | 0.000 | 0.550 |",
                                          "| C_BB | 3 | -0.300 | 0.400 | 0.500 | 0.550 |"]


def test_check_layout_without_a_frontend(capsys):
    assert cli.main(["check-layout", str(ROOT / "specs" / "sky130.toml")]) == 1
    output = capsys.readouterr()
    lines = output.err.splitlines()
    assert len(lines) == 1, output.err
    assert "sky130: check-layout failed: there is no frontend layout yet" in lines[0]
    assert "no por in sizing/sky130.json yet" in output.out


def checked(tmp_path, monkeypatch, capsys, half_places, routed=True):
    """check-layout on a record of the repository's with a small frontend GDS of our own."""
    data = json.loads((ROOT / "sizing" / "sg13g2.json").read_text())
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "sg13g2.json").write_text(json.dumps(data))
    (tmp_path / "build" / "gds" / "sg13g2").mkdir(parents=True)
    write(tmp_path / "build" / "gds" / "sg13g2" / "frontend.gds", half_places, units())
    routes = {"pitch_um": 2.24, "branches_um": {f"P{phase}{half}": 100.0 for phase in range(4) for half in "ab"}}
    if routed:
        (tmp_path / "build" / "gds" / "sg13g2" / "frontend.routes.json").write_text(json.dumps(routes))
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(centroid, "routing_pitch", lambda chip: STEP)
    status = cli.main(["check-layout", str(ROOT / "specs" / "sg13g2.toml")])
    return status, capsys.readouterr()


def test_check_layout_prints_the_offsets(tmp_path, monkeypatch, capsys):
    status, output = checked(tmp_path, monkeypatch, capsys, shifted(halves(), 2, 2 * 0.6))
    assert status == 1
    table = output.out.splitlines()
    assert table[0] == "| part | path | x um | y um | offset um | limit um |"
    assert "| M0 | 2 | 0.600 | 0.000 | 0.600 | 0.550 |" in table
    lines = output.err.splitlines()
    assert len(lines) == 1, output.err
    assert "the M0 centroid of path 2 is 0.600 um" in lines[0]
    assert "no por in sizing/sg13g2.json yet" in table[-1]


def test_check_layout_passes_a_centred_frontend(tmp_path, monkeypatch, capsys):
    status, output = checked(tmp_path, monkeypatch, capsys, shifted(halves(), 2, 2 * 0.5))
    assert status == 0, output.err
    assert "| M0 | 2 | 0.500 | 0.000 | 0.500 | 0.550 |" in output.out.splitlines()
    assert "| P3 | 100.00 | 100.00 | 0.00 | 2.24 |" in output.out.splitlines()
    assert output.err == ""


def test_check_layout_without_the_branch_lengths(tmp_path, monkeypatch, capsys):
    status, output = checked(tmp_path, monkeypatch, capsys, halves(), routed=False)
    assert status == 1
    assert "phase branches can't be checked: no branch lengths at" in output.err


def test_check_layout_refuses_a_record_with_por(tmp_path, monkeypatch, capsys):
    data = json.loads((ROOT / "sizing" / "sg13g2.json").read_text())
    data["cells"]["por"] = {"ports": ["VDD", "VSS", "PORN"], "devices": []}
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "sg13g2.json").write_text(json.dumps(data))
    (tmp_path / "build" / "gds" / "sg13g2").mkdir(parents=True)
    write(tmp_path / "build" / "gds" / "sg13g2" / "frontend.gds", halves(), units())
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(centroid, "routing_pitch", lambda chip: STEP)
    assert cli.main(["check-layout", str(ROOT / "specs" / "sg13g2.toml")]) == 2
    assert "no guard ring check yet" in capsys.readouterr().err
