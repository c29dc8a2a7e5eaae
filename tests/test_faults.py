"""Each planted fault applies to a copy of the project and leaves every device inside the kit's model range."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import kits, record  # noqa: E402

PATCHES = sorted(ROOT.glob("tests/faults/*/*.patch"))


def in_range(kit, device):
    if device.type == "mim":
        area = device.w * device.l
        return min(device.w, device.l) >= kit.mim_min_side_um and area <= (kit.mim_max_area_um2 or area)
    finger = device.w / device.ng
    return kit.min_width_um <= finger <= kit.max_finger_um and device.l >= kit.min_length_um


def out_of_range(path):
    sized = record.read(path)
    kit = kits.KITS[sized.kit]
    return [f"{cell.name}.{device.name}" for cell in sized.cells.values() for device in cell.devices if not in_range(kit, device)]


def test_every_chip_has_its_patches():
    assert {path.parent.name for path in PATCHES} >= {"sg13g2", "sky130"}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_patch_applies_and_keeps_the_model_range(patch, tmp_path):
    copy = tmp_path / "copy"
    for folder in ("sizing", "anapathsizer"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    head = patch.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in head
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert out_of_range(copy / "sizing" / f"{patch.parent.name}.json") == []


def test_committed_records_are_in_range():
    for path in ROOT.glob("sizing/*.json"):
        assert out_of_range(path) == [], path


def test_range_check_refuses_a_narrow_finger(tmp_path):
    data = json.loads((ROOT / "sizing" / "sg13g2.json").read_text())
    m3 = next(device for device in data["cells"]["bootsw"]["devices"] if device["name"] == "M3")
    m3["w"] = 0.14 * m3["ng"]
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(data))
    assert out_of_range(path) == ["bootsw.M3"]


def test_range_check_refuses_a_short_gate(tmp_path):
    text = (ROOT / "sizing" / "sg13g2.json").read_text().replace('"l": 0.13', '"l": 0.12', 1)
    path = tmp_path / "sg13g2.json"
    path.write_text(text)
    assert out_of_range(path) == ["bootsw.M0"]
