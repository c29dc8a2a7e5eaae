"""The SG13G2 bootsw generator labels every port and probed net in its top cell, and its LEF names every port."""

import json
import shutil
import subprocess
import tempfile
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from anapathsizer import record  # noqa: E402
from anapathsizer.layout import run  # noqa: E402
from test_lef import read as read_lef  # noqa: E402

GENERATOR = ROOT / "anapathsizer" / "layout" / "sg13g2" / "bootsw.py"
RECORD = ROOT / "sizing" / "sg13g2.json"
PORTS = record.read(RECORD).cell("bootsw").ports
INNER = ["G", "BOOST", "A", "CK", "CKB", "CKA"]
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}
CUTS = {19: ("Metal1", "Metal2"), 29: ("Metal2", "Metal3"), 49: ("Metal3", "Metal4"), 66: ("Metal4", "Metal5"),
        125: ("Metal5", "TopMetal1")}


def draw(record_path, folder):
    gds, lef = folder / "bootsw.gds", folder / "bootsw.lef"
    command = ["klayout", "-zz", "-r", str(GENERATOR), "-rd", f"record={record_path}", "-rd", f"gds={gds}",
               "-rd", f"lef={lef}"]
    done = subprocess.run(command, cwd=ROOT, env=run.environment("ihp-sg13g2"), capture_output=True, text=True,
                          timeout=300)
    return done, gds, lef


def labels(gds):
    """Each text of the top cell on a metal's text layer that lies on a pin box and on drawn metal of that metal."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for number, metal in METALS.items():
        text, pin, drawn = (layout.find_layer(number, datatype) for datatype in (25, 2, 0))
        if text is None or pin is None or drawn is None:
            continue
        pins = db.Region(top.shapes(pin))
        metal_region = db.Region(top.begin_shapes_rec(drawn))
        for shape in top.shapes(text).each():
            if not shape.is_text():
                continue
            spot = db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
            if not (spot & pins).is_empty() and not (spot & metal_region).is_empty():
                found.setdefault(shape.text.string, set()).add(metal)
    return found


def lef_pins(lef):
    lines = lef.read_text().splitlines()
    assert "MACRO bootsw" in lines
    assert "  CLASS BLOCK ;" in lines
    return [line.split()[1] for line in lines if line.startswith("  PIN ")]


def metal_of(gds, nets):
    """{net: its metal on every layer}, traced through the vias by KLayout from the labels in the top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = {number: l2n.make_polygon_layer(layout.layer(number, 0), name) for number, name in METALS.items()}
    for region in metals.values():
        l2n.connect(region)
    for number, (below, above) in CUTS.items():
        via = l2n.make_polygon_layer(layout.layer(number, 0), f"via{number}")
        l2n.connect(via)
        for name in (below, above):
            l2n.connect(via, metals[next(key for key, value in METALS.items() if value == name)])
    l2n.extract_netlist()
    found = {}
    for number, region in metals.items():
        for shape in top.shapes(layout.layer(number, 25)).each():
            if shape.is_text() and shape.text.string in nets:
                net = l2n.probe_net(region, shape.text.trans.disp)
                found[shape.text.string] = sum((l2n.shapes_of_net(net, other, True) for other in metals.values()),
                                               db.Region())
    return found


def assert_lef_is_the_drawing(gds, path):
    """The power pins are the drawn rails, and TopMetal2 is kept out over G and BOOST."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    text = path.read_text()
    _, pins, obstructions = read_lef(text)
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    for name in ("VDD", "VSS"):
        [(layer, area)] = pins[name]
        rail = area.to_itype(layout.dbu)
        band = metal1 & db.Region(db.Box(metal1.bbox().left, rail.bottom, metal1.bbox().right, rail.top))
        assert layer == "Metal1" and rail in [piece.bbox() for piece in band.merged().each()], name
        assert rail.left == metal1.bbox().left, name
    assert pins["VSS"][0][1].to_itype(layout.dbu).right == metal1.bbox().right
    guard = db.Region([area.to_itype(layout.dbu) for layer, area in obstructions if layer == "TopMetal2"])
    bootstrapped = metal_of(gds, ("G", "BOOST"))
    assert sorted(bootstrapped) == ["BOOST", "G"]
    for net, metal in bootstrapped.items():
        assert (metal - guard).is_empty(), net
    assert [line.split()[0] for line in text.splitlines() if line.strip()].count("RECT") < 40


def one_m3(tmp_path):
    data = json.loads(RECORD.read_text())
    for device in data["cells"]["bootsw"]["devices"]:
        if device["name"] == "M3":
            device["count"] = 1
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("variant", ["committed", "one_m3"])
def test_labels_and_lef_pins(variant, tmp_path):
    path = RECORD if variant == "committed" else one_m3(tmp_path)
    done, gds, lef = draw(path, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    found = labels(gds)
    assert [net for net in PORTS + INNER if net not in found] == []
    assert sorted(lef_pins(lef)) == sorted(PORTS)
    assert_lef_is_the_drawing(gds, lef)


def test_record_without_ca_fails_and_writes_nothing(tmp_path):
    data = json.loads(RECORD.read_text())
    data["cells"]["bootsw"]["devices"] = [device for device in data["cells"]["bootsw"]["devices"]
                                          if device["name"] != "CA"]
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(data))
    done, gds, lef = draw(path, tmp_path)
    assert done.returncode != 0
    assert "lacks CA" in done.stdout + done.stderr
    assert not gds.exists() and not lef.exists()
    assert list(tmp_path.glob("*.tmp*")) == []


def test_missing_kit_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(run.LayoutError, match="PDK_ROOT"):
        run.environment("ihp-sg13g2")


def test_each_generator_run_has_a_temporary_folder_of_its_own(monkeypatch, tmp_path):
    # The kit's PCell library writes fixed file names into the temporary folder, so two builds side by side
    # must not share one.
    folders = []

    def fake_run(command, env, **options):
        folder = Path(env["TMPDIR"])
        assert folder.is_dir() and folder != Path(tempfile.gettempdir())
        folders.append(folder)
        return subprocess.CompletedProcess(command, 1, "", "stopped here")

    monkeypatch.setattr(run.subprocess, "run", fake_run)
    sized = record.read(RECORD)
    for _ in range(2):
        with pytest.raises(run.LayoutError, match="stopped here"):
            run.build(sized, RECORD, lambda text: None)
    assert len(set(folders)) == 2
    assert not any(folder.exists() for folder in folders)


@pytest.mark.parametrize("chip", ["sg13g2", "sky130"])
def test_a_generator_without_its_arguments_fails(chip, tmp_path):
    script = ROOT / "anapathsizer" / "layout" / chip / "bootsw.py"
    result = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"record=sizing/{chip}.json",
                             "-rd", f"gds={tmp_path / 'bootsw.gds'}"], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert "give -rd lef=PATH" in result.stderr
    assert not (tmp_path / "bootsw.gds").exists()


@pytest.mark.parametrize("chip", ["sg13g2", "sky130"])
def test_generators_are_found_by_kit(chip):
    sized = record.read(ROOT / "sizing" / f"{chip}.json")
    for cell in sized.cells:
        assert run.generator(sized.kit, cell).parent.name == chip, cell


def test_a_record_cell_without_a_generator_stops_the_build(tmp_path):
    data = json.loads(RECORD.read_text())
    data["cells"]["nocell"] = data["cells"]["bootsw"]
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(data))
    with pytest.raises(run.LayoutError, match="ihp-sg13g2 has no generator of nocell") as caught:
        run.build(record.read(path), path, lambda text: None)
    assert "\n" not in str(caught.value)


def test_a_kit_without_generators_stops_the_build():
    with pytest.raises(run.LayoutError, match="the kit nokit has no layout generators"):
        run.generator("nokit", "bootsw")


@pytest.mark.parametrize("chip", ["sg13g2", "sky130"])
def test_a_chip_of_another_name_draws_every_cell(chip, tmp_path):
    # The reference record under another chip name, drawn into build/gds/NAME, its LEF views left in a scratch folder.
    data = json.loads((ROOT / "sizing" / f"{chip}.json").read_text())
    data["chip"] = f"renamed{chip}"
    path = tmp_path / f"renamed{chip}.json"
    path.write_text(json.dumps(data))
    said = []
    try:
        written = run.build(record.read(path), path, said.append, views=("gds",))
        assert sorted(item.name for item in written) == sorted(f"{cell}.gds" for cell in data["cells"])
        assert all(item.parent == ROOT / "build" / "gds" / f"renamed{chip}" for item in written)
    finally:
        shutil.rmtree(ROOT / "build" / "gds" / f"renamed{chip}", ignore_errors=True)
