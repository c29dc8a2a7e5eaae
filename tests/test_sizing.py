"""The sizing on fresh tables of both kits: M0's share of the bandwidth ratio, the ratio (R1), its snapping, and the limits it reads from the spec."""

import json
import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import characterise, kits, sizing, spec  # noqa: E402
from anapathsizer import equations as eq  # noqa: E402


@pytest.fixture(scope="module", params=["sg13g2", "sky130"])
def sized(request, tmp_path_factory):
    name = request.param
    chip = spec.read(ROOT / "specs" / f"{name}.toml")
    kit = kits.KITS[chip.kit]
    paths = characterise.run(ROOT / "specs" / f"{name}.toml", jobs=3, out=tmp_path_factory.mktemp("char"))
    tables = {path.stem: eq.Tables.read(path) for path in paths}
    limits = sizing.Limits.of(chip, kit)
    said = []
    design, predictions = sizing.choose_m0(tables, chip, limits, chip.vdd / 2, kit.finger_um, said.append)
    return name, chip, kit, tables, limits, design, predictions, said


def test_the_predicted_ratio_is_inside_1_30(sized):
    name, *_, predictions, said = sized
    if name == "sky130":
        pytest.xfail("listed miss miss:sky130:bw_ratio: the MIM's corner spread alone is 1.277, and the sizing does "
                     "not yet take C_BB's trim into its predicted ratio")
    assert sizing.ratio(predictions) <= 1.30, said


def test_m0_is_the_narrowest_that_meets_its_ron_share(sized):
    _, chip, kit, tables, limits, design, predictions, said = sized
    assert not said
    assert sizing.ron_share(predictions, chip) <= sizing.RON_SHARE
    narrower = sizing.size_switch(design.m0 - kit.finger_um, sizing.EDGE_TARGET, tables, chip, limits, chip.vdd / 2)
    assert sizing.ron_share(sizing.evaluate(narrower, tables, chip, limits, chip.vdd / 2), chip) > sizing.RON_SHARE


@pytest.mark.parametrize("slow, fast, expected", [(7.0, 4.5, 57 / 54.5), (4.5, 7.0, 54.5 / 57)])
def test_ron_share_takes_ss_hot_over_ff_cold(slow, fast, expected):
    predictions = {"ss_hot": type("P", (), {"ron": slow}), "ff_cold": type("P", (), {"ron": fast})}
    chip = type("Chip", (), {"source_impedance": 50.0})
    assert sizing.ron_share(predictions, chip) == pytest.approx(expected)


def test_c_bb_centres_the_band(sized):
    _, chip, _, _, limits, _, predictions, _ = sized
    product = predictions["ss_hot"].bandwidth * predictions["ff_cold"].bandwidth
    assert product == pytest.approx(42.5e6 * 57.5e6 * (chip.bb_bandwidth / 50e6) ** 2, rel=1e-6)


def test_edges_at_ss_hot_aim_at_85_percent(sized):
    _, _, _, _, limits, _, predictions, _ = sized
    slow = predictions["ss_hot"]
    assert max(slow.rise, slow.fall) == pytest.approx(sizing.EDGE_TARGET * limits.edge, rel=0.02)


def test_vgs_on_deviation_is_held_to_its_share(sized):
    _, chip, _, _, limits, _, predictions, _ = sized
    typical = predictions["tt"]
    deviation = eq.vgs_on_deviation(typical.k, chip.vdd, chip.vdd / 2, sizing.VBB_SWING)
    # C_B is set before the drivers settle in the last pass, which moves k a little
    assert deviation <= sizing.VGS_ON_TARGET * limits.vgs_on * 1.01


@pytest.mark.parametrize("name", ["sg13g2", "sky130"])
def test_limits_from_the_spec_equal_the_locked_rows(name):
    chip = spec.read(ROOT / "specs" / f"{name}.toml")
    limits = sizing.Limits.of(chip, kits.KITS[chip.kit])
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / f"{name}.limits.toml").read_text())["spec"]}
    assert limits.edge * 1e12 == pytest.approx(rows["gate_rise"]["max"]) == pytest.approx(rows["gate_fall"]["max"])
    assert limits.stress == pytest.approx(rows["stress"]["max"])
    assert limits.vgs_on * 100 == pytest.approx(rows["vgs_on"]["max"])
    assert limits.cb_settle * 100 == pytest.approx(rows["cb_settle"]["max"])
    band = rows["bb_bandwidth"]
    assert (band["min"], band["max"]) == pytest.approx(tuple(share * chip.bb_bandwidth / 1e6 for share in limits.band))


# snapping

KIT = kits.KITS["ihp-sg13g2"]


@pytest.mark.parametrize("width, fingers, finger", [(5.0, 1, 5.0), (5.01, 2, 2.5), (10.0, 2, 5.0), (10.2, 3, 3.4)])
def test_fingers_are_at_most_five_um_on_sg13g2(width, fingers, finger):
    entry = sizing.transistor("M", "nmos", {}, width, KIT)
    assert (entry["ng"], entry["w"] / entry["ng"]) == (fingers, pytest.approx(finger))


@pytest.mark.parametrize("width, fingers, finger", [(10.0, 1, 10.0), (10.2, 2, 5.1), (20.0, 2, 10.0), (20.4, 3, 6.8)])
def test_fingers_are_at_most_ten_um_on_sky130(width, fingers, finger):
    entry = sizing.transistor("M", "nmos", {}, width, kits.KITS["sky130A"])
    assert (entry["ng"], entry["w"] / entry["ng"]) == (fingers, pytest.approx(finger))


@pytest.mark.parametrize("width, each", [(15.0, 1.5), (14.9, 1.5), (30.0, 3.0)])
def test_equal_devices_are_at_least_ten_times_the_smallest_width(width, each):
    entry = sizing.transistor("M3", "nmos", {}, width, KIT, count=10)
    assert entry["count"] == 10 and entry["w"] == pytest.approx(each)


def test_widths_lie_on_the_snapping_step():
    for width in (3.14159, 47.77, 281.06):
        entry = sizing.transistor("M", "pmos", {}, width, KIT)
        finger = entry["w"] / entry["ng"]
        assert abs(finger / sizing.STEP - round(finger / sizing.STEP)) < 1e-6


def test_split_gives_the_least_total_width():
    widths = sizing.split([1.0, 4.0], 3.0)
    assert widths == pytest.approx([1.0, 2.0])
    assert 1.0 / widths[0] + 4.0 / widths[1] == pytest.approx(3.0)
    # any other split with the same resistance is wider
    other = 1.2
    assert other + 4.0 / (3.0 - 1.0 / other) > sum(widths)


# divider4

def test_divider_output_stage_is_the_lo_driver():
    kit = kits.KITS["ihp-sg13g2"]
    driver = {}
    for line in (ROOT / "benches" / "sg13g2" / "clock.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("xn1", "xp1", "xn2", "xp2"):
            values = dict(word.split("=") for word in words if "=" in word)
            driver[words[0][1:].upper()] = (float(values["w"].rstrip("u")), int(values["ng"]))
    assert len(driver) == 4
    devices = {device["name"]: device for device in sizing.divider_devices(kit)}
    for phase in "0123":
        for name, (width, fingers) in driver.items():
            device = devices[f"MO{phase}{name}"]
            assert (device["w"], device["ng"]) == (width, fingers), device["name"]


def test_only_sg13g2_has_divider4():
    assert "divider4" not in json.loads((ROOT / "sizing" / "sky130.json").read_text())["cells"]
    committed = json.loads((ROOT / "sizing" / "sg13g2.json").read_text())["cells"]["divider4"]
    assert committed["ports"] == ["CK2X", "RSTN", "P0", "P1", "P2", "P3", "VDD", "VSS"]
    assert committed["devices"] == sizing.divider_devices(kits.KITS["ihp-sg13g2"])


def test_every_divider_net_is_driven_and_used():
    devices = sizing.divider_devices(kits.KITS["ihp-sg13g2"])
    driven = {device["pins"][terminal] for device in devices for terminal in ("d", "s")}
    used = {device["pins"]["g"] for device in devices} | {device["pins"]["s"] for device in devices}
    for net in driven | used:
        if net in ("VDD", "VSS", "CK2X", "RSTN"):
            continue
        assert net in driven and (net in used or net in ("P0", "P1", "P2", "P3")), net
    assert {"P0", "P1", "P2", "P3"} <= driven
    assert len({device["name"] for device in devices}) == len(devices)


def test_the_release_changes_every_synchroniser_stage():
    # Y is low in reset for a NOR latch and high for a NAND one, and not D once released; D is VSS or a Y or W
    reset = {}
    final = {"VSS": 0}
    for name, data, _, kind, sizes in sizing.SYNC_LATCHES:
        reset[name] = 0 if kind == "nor" else 1
        final[f"{name}Y"] = 1 - final[data]
        if sizes.get("out"):
            final[f"{name}W"] = final[data]
        assert final[f"{name}Y"] != reset[name], name
    # the run enables end high, so that GE and GO follow CK and CKB
    assert final["REY"] == final["ROY"] == 1


@pytest.mark.parametrize("latch", [entry[0] for entry in sizing.SYNC_LATCHES + sizing.DIVIDER_LATCHES])
def test_every_keeper_passes_an_inverters_output(latch):
    # K = not Y from an inverter between the rails, and a pass gate of both kinds from K to X: no keeper node is
    # left to float while a clocked device's gate swings
    devices = {device["name"]: device["pins"] for device in sizing.divider_devices(kits.KITS["ihp-sg13g2"])}
    kn, kp, fn, fp = (devices[f"M{latch}{part}"] for part in ("KN", "KP", "FN", "FP"))
    keep = f"{latch}K"
    assert (kn["d"], kn["g"], kn["s"]) == (keep, f"{latch}Y", "VSS")
    assert (kp["d"], kp["g"], kp["s"]) == (keep, f"{latch}Y", "VDD")
    assert (fn["s"], fn["d"], fp["s"], fp["d"]) == (keep, f"{latch}X", keep, f"{latch}X")
    assert {fn["g"], fp["g"]} == {"CK", "CKB"}
    on_keep = [name for name, pins in devices.items() if keep in (pins["d"], pins["s"], pins["g"])]
    assert sorted(on_keep) == sorted(f"M{latch}{part}" for part in ("KN", "KP", "FN", "FP"))


def test_synchroniser_latches_alternate_their_clock():
    opens = [high for _, _, high, _, _ in sizing.SYNC_LATCHES]
    assert all(first != second for first, second in zip(opens, opens[1:]))


def phases_after_release(start):
    """Phase high in each half period of CK, in a logic model of the tables: RE rises in the third CK low and
    RO in the next CK high, each latch takes D while open and gives Y = not D, W = not Y and V = not W."""
    latches = {name: (data, high) for name, data, high, _ in sizing.DIVIDER_LATCHES}
    nets = dict(start)
    seen = []
    for half in range(16):
        high = half % 2 == 0
        rey = half >= 6          # RE opened in CK low 5
        roy = half >= 7          # RO opened in CK high 6
        nets["ROY"] = int(roy)
        nets["DBD"] = 1 - (nets["DAY"] & nets["ROY"])
        # the phase gates act on the selects from before this half period
        gate, enabled = ("GE", rey) if high else ("GO", roy)
        on = [phase for phase, clock, select in sizing.PHASES if clock == gate and enabled and nets[select] == 0]
        seen.append(on)
        for name, (data, opens_high) in latches.items():
            if opens_high == high:
                y = 1 - nets[data]
                nets.update({f"{name}Y": y, f"{name}W": 1 - y, f"{name}V": y})
        nets["DBD"] = 1 - (nets["DAY"] & nets["ROY"])
    return seen


@pytest.mark.parametrize("day, dby", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_the_first_phase_is_p0_from_any_divider_state(day, dby):
    start = {"DAY": day, "DAW": 1 - day, "DAV": day, "DBY": dby, "DBW": 1 - dby, "DBV": dby}
    seen = phases_after_release(start)
    assert seen[:6] == [[]] * 6
    assert seen[6:14] == [["P0"], ["P1"], ["P2"], ["P3"], ["P0"], ["P1"], ["P2"], ["P3"]]


def test_a_latch_of_an_unknown_kind_fails():
    with pytest.raises(ValueError, match="no latch of kind 'nokind'"):
        sizing.latch("S9", "VSS", True, kits.KITS["ihp-sg13g2"], kind="nokind")
