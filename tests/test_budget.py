import dataclasses
import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import budget  # noqa: E402

CASE = ROOT / "tests" / "cases" / "budget"
DECKS = CASE / "decks"

BUDGETS = tomllib.loads((ROOT / "benches" / "budget.toml").read_text())["device_points"]
CHIPS = sorted(chip for chip in BUDGETS if (ROOT / "signoff" / f"{chip}.toml").is_file())


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_a_chip_is_held():
    assert CHIPS


@pytest.mark.parametrize("chip", CHIPS)
def test_committed_chip_holds_its_budget(chip):
    planned = budget.plan(chip)
    assert planned.benches
    assert not planned.over, budget.table(planned)


def test_hand_calculation():
    planned = budget.plan("tiny", CASE)
    benches = {bench.name: bench for bench in planned.benches}

    # sw fingers 2 x 3 + 4 + 2 MIM, and the deck's xbuf, xn and mp
    ramp = benches["ramp"]
    assert (ramp.cell, ramp.devices) == ("sw", 15)

    # (2n / 10p + 1u / 1n) x 1.15
    assert ramp.points == 1380

    # three corners, twenty samples at tt, three reruns for slow_gate on sw with one MN of three: 2 + 4 + 2 + 3
    assert ramp.runs == 26
    assert ramp.faulted == (11, 11, 11)
    assert ramp.device_points == 15 * 1380 * 23 + 11 * 1380 * 3

    # command form, one corner and one rerun for leaky_hold, whose patch leaves the record alone
    hold = benches["hold"]
    assert (hold.deck.name, hold.devices, hold.points, hold.runs, hold.faulted) == ("hold.sp", 12, 230, 2, (12,))

    assert planned.total == 527160
    # 25 us a device-point
    assert planned.cpu_s == pytest.approx(527160 * 25e-6)
    assert any("trim_open" in item for item in planned.unplanned)
    assert any("bench trim" in item for item in planned.unplanned)


def test_just_past_the_budget_fails():
    planned = budget.plan("tiny", CASE)
    assert dataclasses.replace(planned, budget=planned.total - 1).over
    assert not dataclasses.replace(planned, budget=planned.total + 1).over


def test_just_past_the_cpu_budget_fails():
    planned = budget.plan("tiny", CASE)
    assert dataclasses.replace(planned, cpu_budget=planned.cpu_s - 0.01).over
    assert not dataclasses.replace(planned, cpu_budget=planned.cpu_s + 0.01).over


def test_cpu_budget_of_the_committed_chips():
    assert tomllib.loads((ROOT / "benches" / "budget.toml").read_text())["cpu_seconds"] == {"sg13g2": 3250,
                                                                                              "sky130": 3250}


def test_a_cell_with_no_measured_cost_fails(case):
    edit(case / "benches" / "budget.toml", "sw = 25", "other = 25")
    with pytest.raises(budget.BudgetError, match="bench ramp: benches/budget.toml has no measured cost of sw"):
        budget.plan("tiny", case)


@pytest.mark.parametrize("value", ["0", "-3", '"fast"'])
def test_a_cost_that_is_no_positive_number_fails(case, value):
    edit(case / "benches" / "budget.toml", "sw = 25", f"sw = {value}")
    with pytest.raises(budget.BudgetError, match="cost_us.tiny.sw"):
        budget.plan("tiny", case)


def test_exit_status(case, capsys):
    assert budget.main(["tiny"], case) == 0
    assert "not planned: fault trim_open" in capsys.readouterr().out

    edit(case / "benches" / "budget.toml", "600e3", "527159")
    assert budget.main(["tiny"], case) == 1
    assert "over budget" in capsys.readouterr().out

    edit(case / "benches" / "budget.toml", "527159", "527161")
    assert budget.main(["tiny"], case) == 0


@pytest.mark.parametrize("deck, reason", [
    ("no_tmax.sp", "no maximum step (TMAX)"),
    ("braces.sp", "cannot read TSTOP '{tstop}'"),
    ("no_tran.sp", "has no tran line"),
    ("looped.sp", "sits in a loop"),
])
def test_deck_refused(deck, reason):
    with pytest.raises(budget.BudgetError, match=f"{deck}.*{re.escape(reason)}"):
        budget.time_points(DECKS / deck)


def test_refused_deck_stops_the_plan(case, capsys):
    shutil.copy(DECKS / "no_tmax.sp", case / "benches" / "tiny" / "ramp.sp")
    assert budget.main(["tiny"], case) == 2
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["budget: benches/tiny/ramp.sp: 'tran 5p 16n 0' gives no maximum step (TMAX)"]


def test_missing_deck(case):
    edit(case / "signoff" / "tiny.toml", "ramp.sp", "gone.sp")
    with pytest.raises(budget.BudgetError, match="bench ramp: deck benches/tiny/gone.sp not found"):
        budget.plan("tiny", case)


def test_missing_include_next_to_the_deck(case):
    (case / "benches" / "tiny" / "drive.spice").unlink()
    with pytest.raises(budget.BudgetError, match="drive.spice not found"):
        budget.plan("tiny", case)


def test_command_without_deck(case):
    edit(case / "signoff" / "tiny.toml", "benches/tiny/hold.sp", "benches/tiny/hold.cir")
    with pytest.raises(budget.BudgetError, match="bench hold: the command names 0 decks"):
        budget.plan("tiny", case)


def test_command_with_two_decks_adds_their_points(case):
    edit(case / "signoff" / "tiny.toml", "benches/tiny/hold.sp", "benches/tiny/hold.sp benches/tiny/ramp.sp")
    hold = {bench.name: bench for bench in budget.plan("tiny", case).benches}["hold"]
    assert [deck.name for deck in hold.decks] == ["hold.sp", "ramp.sp"]
    assert hold.points == 230 + 1380
    # the larger of the two decks' own devices: ramp's three
    assert hold.devices == 12 + 3


def test_fault_patch_that_does_not_apply(case):
    edit(case / "slow_gate.patch", '"count": 3}', '"count": 4}')
    with pytest.raises(budget.BudgetError, match="fault slow_gate: slow_gate.patch does not apply to sizing/tiny.json"):
        budget.plan("tiny", case)


def test_missing_fault_patch(case):
    (case / "slow_gate.patch").unlink()
    with pytest.raises(budget.BudgetError, match="fault slow_gate: patch slow_gate.patch not found"):
        budget.plan("tiny", case)


def test_cell_without_record_entry(case):
    edit(case / "sizing" / "tiny.json", '"sw":', '"switch":')
    with pytest.raises(budget.BudgetError, match="bench ramp: sizing/tiny.json has no cell sw"):
        budget.plan("tiny", case)


def test_chip_without_budget(case):
    edit(case / "benches" / "budget.toml", "tiny =", "small =")
    with pytest.raises(budget.BudgetError, match="no device_points budget for tiny"):
        budget.plan("tiny", case)


def test_sky130_deck_devices(tmp_path):
    # kit MOS in plain um with nf count once each, a MIM and a subcircuit call not at all
    (tmp_path / "drive.spice").write_text(
        "* drive\n"
        ".subckt lodrive IN OUT VDD VSS\n"
        "xn1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=2\n"
        "xp1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=0.15 nf=8\n"
        ".ends lodrive\n")
    deck = tmp_path / "bench.sp"
    deck.write_text(
        "* bench\n"
        ".include drive.spice\n"
        "xclk clki clk vdd 0 lodrive\n"
        "xcb a b sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n"
        "xsw d g s 0 sky130_fd_pr__nfet_01v8\n+ w=10 l=0.15 nf=2\n"
        ".control\ntran 5p 32n 0 10p\n.endc\n.end\n")
    assert budget.deck_devices(deck) == 3
    assert budget.time_points(deck) == 3680


@pytest.mark.parametrize("chip", CHIPS)
def test_lo_driver_counts_on_top_of_the_cell(chip):
    planned = budget.plan(chip)
    sized = budget.record.read(ROOT / "sizing" / f"{chip}.json")
    for bench in planned.benches:
        if bench.cell == "divider4":
            continue
        assert bench.devices == budget.cell_devices(sized.cell(bench.cell)) + 4, bench.name


def test_divider_counts_its_loads_and_four_releases():
    planned = {bench.name: bench for bench in budget.plan("sg13g2").benches}
    sized = budget.record.read(ROOT / "sizing" / "sg13g2.json")
    divider = planned["divider"]

    # four loading inverters of two devices each, and four runs of 28.5 ns at 10 ps in one deck
    assert divider.devices == budget.cell_devices(sized.cell("divider4")) + 8
    assert divider.points == 4 * round(28.5e-9 / 10e-12 * budget.POINTS_PER_STEP)
    assert divider.runs == 3
