import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import spec  # noqa: E402

CASES = ROOT / "tests" / "cases" / "spec"

# case file: key or reason that the error line must name
REFUSED = {
    "not_toml": "not a TOML file",
    "missing_key": "chip.vdd",
    "unknown_key": "chip.vdd_max",
    "unknown_table": "bias",
    "missing_table": "por",
    "table_not_table": "por",
    "kit_unknown": "chip.kit",
    "kit_not_string": "chip.kit",
    "nmos_other_kit": "chip.nmos",
    "nmos_is_pmos": "chip.nmos",
    "pmos_is_nmos": "chip.pmos",
    "paths_five": "frontend.paths",
    "paths_float": "frontend.paths",
    "duty_off": "frontend.duty",
    "duty_third": "frontend.duty",
    "vdd_nan": "chip.vdd",
    "vdd_string": "chip.vdd",
    "vdd_zero": "chip.vdd",
    "vdd_negative": "chip.vdd",
    "f_lo_inf": "frontend.f_lo",
    "f_lo_overflow": "frontend.f_lo",
    "f_lo_zero": "frontend.f_lo",
    "bb_bandwidth_zero": "frontend.bb_bandwidth",
    "bb_bandwidth_negative": "frontend.bb_bandwidth",
    "source_impedance_zero": "frontend.source_impedance",
    "source_impedance_negative": "frontend.source_impedance",
    "source_impedance_bool": "frontend.source_impedance",
    "sg13g2_vdd_above_rail": "chip.vdd",
    "sg13g2_vdd_1v5": "chip.vdd",
    "sky130_vdd_above_rail": "chip.vdd",
    "sg13g2_f_lo_below_ten": "frontend.f_lo",
    "sky130_f_lo_below_ten": "frontend.f_lo",
    "sg13g2_trip_top_at_limit": "por.trip_rise",
    "sg13g2_trip_top_above": "por.trip_rise",
    "sky130_trip_top_at_limit": "por.trip_rise",
    "trip_falling": "por.trip_rise",
    "trip_flat": "por.trip_rise",
    "trip_zero_low": "por.trip_rise",
    "trip_three": "por.trip_rise",
    "trip_one": "por.trip_rise",
    "trip_scalar": "por.trip_rise",
    "trip_nan": "por.trip_rise",
    "trip_inf": "por.trip_rise",
    "trip_string": "por.trip_rise",
    "name_path": "chip.name",
    "name_slash": "chip.name",
    "name_empty": "chip.name",
    "name_number": "chip.name",
}

# a good spec that must be refused because of PDK_ROOT
KIT_MISSING = {"empty PDK_ROOT folder": "empty", "PDK_ROOT unset": None}

# just inside a numeric limit: case file, field, value read
ACCEPTED = {
    "ok_sg13g2_vdd_at_rail": ("vdd", 1.2),
    "ok_sky130_vdd_at_rail": ("vdd", 1.8),
    "ok_sg13g2_f_lo_ten": ("f_lo", 500e6),
    "ok_sky130_f_lo_ten": ("f_lo", 500e6),
    "ok_sg13g2_trip_top_below": ("trip_rise", (0.85, 1.1399999)),
    "ok_sky130_trip_top_below": ("trip_rise", (1.30, 1.7099999)),
}

COPIED = ("anapathsizer", "sizing", "cells", "benches", "specs", "tests/cases/spec")


def snapshot(top):
    entries = {}
    for folder, folders, files in os.walk(top):
        for name in folders + files:
            path = Path(folder, name)
            status = path.lstat()
            entries[str(path.relative_to(top))] = (status.st_size, status.st_mtime_ns)
    return entries


def run(tree, command, case, pdk_root=""):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    if pdk_root is None:
        environment.pop("PDK_ROOT", None)
    elif pdk_root:
        environment["PDK_ROOT"] = pdk_root
    return subprocess.run([sys.executable, "-m", "anapathsizer", command, case], cwd=tree, env=environment,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    top = tmp_path_factory.mktemp("tree")
    for folder in COPIED:
        shutil.copytree(ROOT / folder, top / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return top


def refused(tree, command, case, key, pdk_root=""):
    before = snapshot(tree)
    result = run(tree, command, f"tests/cases/spec/{case}.toml", pdk_root)
    after = snapshot(tree)

    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"anapathsizer: tests/cases/spec/{case}.toml: {key}"), lines[0]
    assert result.stdout == ""
    assert after == before


def test_every_case_is_listed():
    listed = set(REFUSED) | set(ACCEPTED) | {"kit_not_installed"}
    assert {path.stem for path in CASES.glob("*.toml")} == listed


@pytest.mark.parametrize("command", ["size", "build"])
@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused(tree, command, case):
    refused(tree, command, case, REFUSED[case])


@pytest.mark.parametrize("command", ["size", "build"])
@pytest.mark.parametrize("where", sorted(KIT_MISSING))
def test_kit_not_installed(tree, tmp_path, command, where):
    pdk_root = KIT_MISSING[where] and str(tmp_path)
    refused(tree, command, "kit_not_installed", "chip.kit", pdk_root)


@pytest.mark.parametrize("case", sorted(ACCEPTED))
def test_accepted(case):
    field, value = ACCEPTED[case]
    chip = spec.read(CASES / f"{case}.toml")
    assert getattr(chip, field) == value


@pytest.mark.parametrize("name", ["sg13g2", "sky130"])
def test_real_specs(name):
    chip = spec.read(ROOT / "specs" / f"{name}.toml")
    assert chip.name == name
    assert (chip.paths, chip.duty) == (4, 0.25)


def test_unreadable_files(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_bytes((ROOT / "specs" / "sg13g2.toml").read_bytes().replace(b"# V", b"# \xb5V"))
    for path in (tmp_path / "absent.toml", tmp_path, garbled):
        with pytest.raises(spec.SpecError) as error:
            spec.read(path)
        assert str(error.value).startswith(f"{path}: ")
        assert "\n" not in str(error.value)


def test_snapshot_sees_a_build(tmp_path):
    # The tree comparison above is only worth something if it catches a real
    # write, so a good build on its own copy must change the snapshot.
    for folder in COPIED:
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    before = snapshot(tmp_path)
    result = run(tmp_path, "build", "specs/sg13g2.toml")
    assert result.returncode == 0, result.stderr
    assert snapshot(tmp_path) != before
