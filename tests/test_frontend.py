"""The frontend in the sizing record: cells placed in cells, the halves, the C_BB trim bank and its netlist."""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import kits, netlist, record, sizing  # noqa: E402

RECORD = ROOT / "sizing" / "sg13g2.json"
KIT = kits.KITS["ihp-sg13g2"]
MIM = KIT.mim_ff_per_um2


def written(tmp_path, data):
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(data))
    return path


def data():
    return json.loads(RECORD.read_text())


def test_the_record_places_cells_in_cells():
    sized = record.read(RECORD)
    assert list(sized.cells) == ["bootsw", "bootsw_half", "divider4", "frontend"]
    frontend = sized.cell("frontend")
    assert [instance.cell for instance in frontend.instances] == ["divider4"] + ["bootsw_half"] * 8
    assert frontend.ports == ["RF", "BBI_P", "BBQ_P", "BBI_N", "BBQ_N", "CK2X", "RSTN",
                              "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VDD", "VSS"]

    # every device once, through the instances
    flat = sized.flat("frontend")
    half, divider = sized.cell("bootsw_half"), sized.cell("divider4")
    assert len(flat) == len(frontend.devices) + 8 * len(half.devices) + len(divider.devices)
    assert (("X0A",), half.device("M0")) in flat and (("XDIV",), divider.devices[0]) in flat


@pytest.mark.parametrize("change, words", [
    (lambda cells: cells["frontend"]["instances"][1].__setitem__("cell", "nocell"), ["X0A", "nocell"]),
    (lambda cells: cells["frontend"]["instances"][1]["pins"].pop("CLK"), ["X0A", "exactly the ports"]),
    (lambda cells: cells["frontend"]["instances"][1]["pins"].__setitem__("EXTRA", "VSS"), ["exactly the ports"]),
])
def test_a_broken_instance_is_refused(tmp_path, change, words):
    broken = data()
    change(broken["cells"])
    with pytest.raises(record.RecordError) as caught:
        record.read(written(tmp_path, broken))
    assert all(word in str(caught.value) for word in words), caught.value


def test_an_instance_of_a_later_cell_is_refused(tmp_path):
    broken = data()
    cells = broken["cells"]
    broken["cells"] = {"frontend": cells["frontend"], **{name: cell for name, cell in cells.items() if name != "frontend"}}
    with pytest.raises(record.RecordError, match="does not give before it"):
        record.read(written(tmp_path, broken))


def test_an_instance_without_its_cell_key_is_refused(tmp_path):
    broken = data()
    del broken["cells"]["frontend"]["instances"][0]["cell"]
    with pytest.raises(record.RecordError, match="missing key 'cell'"):
        record.read(written(tmp_path, broken))


def test_each_half_holds_half_of_bootsw():
    sized = record.read(RECORD)
    whole, half = sized.cell("bootsw"), sized.cell("bootsw_half")
    assert half.ports == whole.ports
    for device in whole.devices:
        twin = half.device(device.name)
        if device.type == "mim":
            ratio = (twin.w * twin.l * twin.count) / (device.w * device.l * device.count)
            assert ratio == pytest.approx(0.5, abs=0.01), device.name
            assert max(twin.w, twin.l) <= KIT.mim_unit_um
        elif device.name in ("MA1N", "MA2N"):
            assert (twin.w, twin.count) == (device.w, device.count), device.name
        else:
            assert twin.w * twin.count / (device.w * device.count) == pytest.approx(0.5, abs=0.04), device.name
    assert half.device("M3").count == sizing.M3_COUNT


def test_the_trim_bank():
    sized = record.read(RECORD)
    frontend = sized.cell("frontend")
    step, bits = sized.bias["trim_step"], sized.bias["trim_bits"]
    assert bits == 4 and step == pytest.approx(sizing.TRIM_STEP * sized.bias["c_bb"], rel=0.01)
    assert step <= 0.04 * sized.bias["c_bb"]

    def farad(device):
        return device.w * device.l * device.count * MIM * 1e-15

    for path, node in enumerate(sizing.BASEBAND):
        middle = 0.0
        for half in sizing.HALVES:
            name = f"{path}{half}"
            fixed = frontend.device(f"CBB{name}")
            assert (fixed.pins["plus"], fixed.pins["minus"]) == (node, "VSS")
            for bit in range(bits):
                unit = frontend.device(f"CT{name}{bit}")
                switch = frontend.device(f"MT{name}{bit}")
                assert farad(unit) == pytest.approx(2 ** bit * step / 2, rel=0.03), unit.name
                assert (unit.pins["plus"], unit.pins["minus"]) == (node, switch.pins["d"])
                assert (switch.pins["g"], switch.pins["s"], switch.type) == (f"TRIM{bit}", "VSS", "nmos")

            # mid-scale is the MSB alone
            middle += farad(fixed) + farad(frontend.device(f"CT{name}{bits - 1}"))
        assert middle == pytest.approx(sized.bias["c_bb"], rel=0.02), node


def test_the_switches_grow_with_their_units():
    frontend = record.read(RECORD).cell("frontend")
    widths = [frontend.device(f"MT0A{bit}").w for bit in range(4)]
    assert widths == sorted(widths) and widths[0] >= sizing.SWITCH_LEAST
    assert widths[3] / widths[1] == pytest.approx(4, rel=0.15)


def test_the_switch_on_resistance_is_a_twentieth_of_the_reactance():
    # 10 pF a node: the MSB unit of a half is 8 x 100 fF, 3979 ohm at 50 MHz, so 1 kohm um needs 5.0 um
    chip = type("Chip", (), {"bb_bandwidth": 50e6})
    cell = sizing.frontend(10e-12, chip, KIT, MIM, 1000.0)
    units = {device["name"]: device for device in cell["devices"]}
    assert units["CT0A3"]["w"] ** 2 * MIM * 1e-15 == pytest.approx(800e-15, rel=0.01)
    assert units["MT0A3"]["w"] == pytest.approx(5.0, abs=0.1)
    assert units["MT0A0"]["w"] == pytest.approx(5.0 / 8, abs=0.05)

    # a stronger device is held to the least width
    small = {device["name"]: device for device in sizing.frontend(10e-12, chip, KIT, MIM, 300.0)["devices"]}
    assert small["MT0A0"]["w"] == sizing.SWITCH_LEAST and small["MT0A3"]["w"] == pytest.approx(1.5, abs=0.1)


def test_the_frontend_netlist_places_its_cells():
    sized = record.read(RECORD)
    text = netlist.cell_text(sized, "frontend")
    lines = text.splitlines()
    assert lines[0].startswith("* frontend: ")
    assert "XDIV CK2X RSTN P0 P1 P2 P3 VDD VSS divider4" in lines
    assert "X2B RF BBI_N BBI_N P2 VDD VSS bootsw_half" in lines
    assert any(line.startswith("XMT3B1 T3B1 TRIM1 VSS VSS sg13_lv_nmos ") for line in lines)
    assert "* C_BB of half 1A, fixed and trim" in lines
    assert lines[-1] == ".ends frontend"


def test_a_kit_without_a_frontend_keeps_bootsw_whole():
    sized = record.read(ROOT / "sizing" / "sky130.json")
    assert "frontend" not in sized.cells and "bootsw_half" not in sized.cells
    assert "trim_step" not in sized.bias
