"""Limits and sign-off configuration derived for a chip that has none, against the reference chips' locked ones."""

import dataclasses
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import kits, limits, spec  # noqa: E402

CASES = ROOT / "tests" / "cases" / "derived"


def derived(path):
    chip = spec.read(path)
    return chip, tomllib.loads(limits.derive(chip, str(path.relative_to(ROOT))))


@pytest.mark.parametrize("name", ["sg13g2", "sky130"])
def test_a_reference_spec_derives_its_locked_corners_and_rows(name):
    _, found = derived(ROOT / "specs" / f"{name}.toml")
    locked = tomllib.loads((ROOT / "signoff" / f"{name}.limits.toml").read_text())
    assert (found["kind"], found["kit"]) == (locked["kind"], locked["kit"])
    assert found["corner"] == locked["corner"]
    assert found["spec"] == locked["spec"]


@pytest.mark.parametrize("case, period_ps, request_mhz, rail, supply", [("newsg", 1e12 / 1.5e9, 60, 1.2, 1.2),
                                                                        ("newsky", 1e12 / 400e6, 30, 1.8, 1.8)])
def test_rows_of_a_new_chip_follow_its_spec(case, period_ps, request_mhz, rail, supply):
    chip, found = derived(CASES / f"{case}.toml")
    rows = {row["name"]: row for row in found["spec"]}
    assert rows["gate_rise"]["max"] == rows["gate_fall"]["max"] == pytest.approx(0.1 * period_ps)
    assert (rows["bb_bandwidth"]["min"], rows["bb_bandwidth"]["max"]) == pytest.approx((0.85 * request_mhz,
                                                                                        1.15 * request_mhz))
    assert rows["stress"]["max"] == pytest.approx(1.1 * rail)
    assert (rows["por_trip"]["min"], rows["por_trip"]["max"]) == pytest.approx(chip.trip_rise)
    assert rows["por_trip"]["samples"] == 30
    assert [corner["vdd"] for corner in found["corner"]] == pytest.approx([supply, 0.95 * supply, 1.05 * supply])
    assert "not locked" in limits.derive(chip, "spec").splitlines()[0]


def test_a_reference_chips_limits_are_never_rewritten(tmp_path):
    (tmp_path / "signoff").mkdir()
    locked = tmp_path / "signoff" / "sg13g2.limits.toml"
    shutil.copy(ROOT / "signoff" / "sg13g2.limits.toml", locked)
    before = locked.read_bytes()
    path, how = limits.ensure(spec.read(ROOT / "specs" / "sg13g2.toml"), "specs/sg13g2.toml", tmp_path)
    assert (path, how) == (locked, "kept")
    assert locked.read_bytes() == before
    assert limits.ensure_configuration(spec.read(ROOT / "specs" / "sg13g2.toml"), {"bootsw": ["RF"]}, tmp_path) is None
    assert not (tmp_path / "signoff" / "sg13g2.toml").exists()


def test_a_new_chip_gets_limits_and_a_configuration(tmp_path):
    chip = spec.read(CASES / "newsky.toml")
    path, how = limits.ensure(chip, "tests/cases/derived/newsky.toml", tmp_path)
    assert (path, how) == (tmp_path / "signoff" / "newsky.limits.toml", "written")
    written = limits.ensure_configuration(chip, {"bootsw": ["RF", "BB", "VBBS", "CLK", "VDD", "VSS"]}, tmp_path)
    configuration = tomllib.loads(written.read_text())
    assert configuration["include"] == "signoff/newsky.limits.toml"
    assert configuration["library"]["cells"] == ["bootsw"]
    assert configuration["cell"] == [{"name": "bootsw", "ports": "RF BB VBBS CLK VDD VSS"}]
    # a second sizing finds both and keeps them
    assert limits.ensure(chip, "elsewhere.toml", tmp_path) == (path, "derived")
    assert limits.ensure_configuration(chip, {"bootsw": ["RF"]}, tmp_path) is None
    assert tomllib.loads(written.read_text())["cell"][0]["ports"] == "RF BB VBBS CLK VDD VSS"
    assert "tests/cases/derived/newsky.toml" in path.read_text()


def test_a_kit_with_no_reference_fails(monkeypatch):
    chip = spec.read(CASES / "newsg.toml")
    bare = dataclasses.replace(kits.KITS[chip.kit], corners=())
    monkeypatch.setitem(kits.KITS, chip.kit, bare)
    with pytest.raises(limits.LimitsError, match="has no reference corners") as caught:
        limits.derive(chip, "spec")
    assert "\n" not in str(caught.value)
