"""The frontend's phase branches against one grid step, from the generator's record of its routes."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer.layout import branches  # noqa: E402

PITCH = 2.24


def lengths(**changes):
    found = {f"P{phase}{half}": 100.0 + 10 * phase for phase in range(4) for half in "ab"}
    found.update(changes)
    return found


def written(tmp_path, data):
    path = tmp_path / "frontend.routes.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_equal_branches_pass():
    rows = branches.check(PITCH, lengths())
    assert [row.phase for row in rows] == ["P0", "P1", "P2", "P3"] and all(row.passed for row in rows)


@pytest.mark.parametrize("past, passed", [(0.001, False), (-0.001, True)])
@pytest.mark.parametrize("half", ["a", "b"])
def test_one_step_either_way(past, passed, half):
    rows = branches.check(PITCH, lengths(**{f"P2{half}": 120.0 + PITCH + past}))
    assert [row.passed for row in rows] == [True, True, passed, True]
    assert rows[2].difference == pytest.approx(PITCH + past)


def test_a_missing_branch_fails():
    found = lengths()
    del found["P3b"]
    with pytest.raises(branches.BranchError, match="no length of branch P3b"):
        branches.check(PITCH, found)


def test_the_file_round_trip(tmp_path):
    pitch, found = branches.read(written(tmp_path, {"pitch_um": PITCH, "branches_um": lengths()}))
    assert (pitch, found) == (PITCH, lengths())


@pytest.mark.parametrize("data, words", [
    ("{not json", "is not JSON"),
    ({"branches_um": {}}, "gives no pitch_um"),
    ({"pitch_um": PITCH, "branches_um": {"P0a": "long"}}, "P0a is 'long'"),
    ({"pitch_um": -1, "branches_um": {}}, "pitch_um is -1"),
    ({"pitch_um": PITCH, "branches_um": {"P0a": float("nan")}}, "not a positive length"),
])
def test_a_garbled_file_fails(tmp_path, data, words):
    with pytest.raises(branches.BranchError, match=words):
        branches.read(written(tmp_path, data))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(branches.BranchError, match="no branch lengths at"):
        branches.read(tmp_path / "frontend.routes.json")


def test_the_table():
    rows = branches.check(PITCH, lengths(P1b=112.24))
    assert branches.table(rows, PITCH)[3] == "| P1 | 110.00 | 112.24 | 2.24 | 2.24 |"
