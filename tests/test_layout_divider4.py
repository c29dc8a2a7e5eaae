"""The SG13G2 divider4 generator: ports labelled on metal, rails as the power pins, and a short record refused."""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from anapathsizer import record  # noqa: E402
from anapathsizer.layout import run  # noqa: E402
from test_layout_sg13g2 import labels  # noqa: E402
from test_lef import read as read_lef  # noqa: E402

GENERATOR = ROOT / "anapathsizer" / "layout" / "sg13g2" / "divider4.py"
RECORD = ROOT / "sizing" / "sg13g2.json"
PORTS = record.read(RECORD).cell("divider4").ports
PHASES = ["P0", "P1", "P2", "P3"]


def draw(record_path, folder):
    gds, lef = folder / "divider4.gds", folder / "divider4.lef"
    command = ["klayout", "-zz", "-r", str(GENERATOR), "-rd", f"record={record_path}", "-rd", f"gds={gds}",
               "-rd", f"lef={lef}"]
    done = subprocess.run(command, cwd=ROOT, env=run.environment("ihp-sg13g2"), capture_output=True, text=True,
                          timeout=300)
    return done, gds, lef


def test_ports_rails_and_lef(tmp_path):
    done, gds, lef = draw(RECORD, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    found = labels(gds)
    assert [port for port in PORTS if port not in found] == []
    assert found["VDD"] == {"Metal1"} and found["VSS"] == {"Metal1"}

    layout = db.Layout()
    layout.read(str(gds))
    metal1 = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(8, 0))).merged()
    text = lef.read_text()
    size, pins, obstructions = read_lef(text)
    assert sorted(pins) == sorted(PORTS)
    assert "MACRO divider4" in text and "  CLASS BLOCK ;" in text

    # supplies: each pin is a whole Metal1 rail across the cell
    for net in ("VDD", "VSS"):
        [(layer, area)] = pins[net]
        rail = area.to_itype(layout.dbu)
        band = metal1 & db.Region(db.Box(metal1.bbox().left, rail.bottom, metal1.bbox().right, rail.top))
        assert layer == "Metal1" and rail in [piece.bbox() for piece in band.merged().each()], net
        assert rail.left == metal1.bbox().left and rail.right == metal1.bbox().right, net

    # phases: all on the top edge, in order from the left
    tops = {phase: pins[phase][0][1] for phase in PHASES}
    assert len({round(area.top, 3) for area in tops.values()}) == 1
    assert sorted(PHASES, key=lambda phase: tops[phase].left) == PHASES
    assert {layer for layer, _ in obstructions} >= {"Metal1", "Metal2", "Metal3", "Metal4"}


def test_record_without_a_device_fails_in_one_line(tmp_path):
    data = json.loads(RECORD.read_text())
    data["cells"]["divider4"]["devices"] = [device for device in data["cells"]["divider4"]["devices"]
                                            if device["name"] != "MO2P2"]
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(data))
    done, gds, lef = draw(path, tmp_path)
    assert done.returncode != 0
    output = (done.stdout + done.stderr).strip().splitlines()
    assert output == ["divider4.py: the record's divider4 lacks MO2P2"]
    assert not gds.exists() and not lef.exists()


def test_record_with_a_device_the_rows_do_not_place_fails(tmp_path):
    data = json.loads(RECORD.read_text())
    devices = data["cells"]["divider4"]["devices"]
    extra = dict(next(device for device in devices if device["name"] == "MRN"), name="MXTRA")
    data["cells"]["divider4"]["devices"] = devices + [extra]
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(data))
    done, gds, lef = draw(path, tmp_path)
    assert done.returncode != 0
    assert (done.stdout + done.stderr).strip().splitlines() == ["divider4.py: the rows place no MXTRA of the record's divider4"]
    assert not gds.exists() and not lef.exists()
