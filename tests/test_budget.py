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
    ("no_tran.sp", "has no tran or ac line"),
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
        if bench.cell != "bootsw":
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


def write_deck(folder, name, analyses):
    deck = folder / name
    deck.write_text(f"* {name[:-3]}: made-up analyses of sw\nxdut a b g 0 sw\n.control\n{analyses}\n.endc\n.end\n")
    return deck


def test_ac_points_hand_count(tmp_path):
    # two single points with their operating points, 31 points of 10 a decade over three decades with theirs
    deck = write_deck(tmp_path, "nodes.sp", "ac lin 1 $&f $&f\nalter va acmag = 1\nac lin 1 $&f $&f\nac dec 10 1k 1meg")
    assert budget.analyses(deck) == (0, 2 + 2 + 32)
    assert budget.ac_points(deck) == 36


def test_ac_line_outside_the_control_block(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain: ac in the netlist\nxdut a b g 0 sw\n.ac oct 3 1k 10k\n.end\n")
    # log2(10) x 3 = 9.97 steps: 10 points and the operating point
    assert budget.ac_points(deck) == 11


@pytest.mark.parametrize("stop, points", [("1.9926k", 3), ("1.9940k", 4)])
def test_log_sweep_count_just_short_of_a_step_and_past_it(tmp_path, stop, points):
    # 2.9942 and 2.9973 steps of 10 a decade from 1 kHz, whose ngspice-45 sweeps have 3 and 4 points
    deck = write_deck(tmp_path, "edge.sp", f"ac dec 10 1k {stop}")
    assert budget.ac_points(deck) == points + 1


@pytest.mark.parametrize("line, reason", [
    ("ac lin 0 1k 1k", "cannot read the count '0'"),
    ("ac lin {n} 1k 1k", "cannot read the count '{n}'"),
    ("ac lin 2.5 1k 2k", "cannot read the count '2.5'"),
    ("ac dec 10 1meg 1k", "cannot read the frequencies"),
    ("ac dec 10 $&f 1meg", "cannot read the frequencies"),
    ("ac log 10 1k 1meg", "is not ac lin, dec or oct"),
    ("ac lin 1 1k", "is not ac lin, dec or oct"),
])
def test_ac_line_refused(tmp_path, line, reason):
    deck = write_deck(tmp_path, "bad.sp", line)
    with pytest.raises(budget.BudgetError, match=f"bad.sp: .*{re.escape(reason)}"):
        budget.ac_points(deck)


def test_ac_line_in_a_loop_is_refused(tmp_path):
    deck = write_deck(tmp_path, "looped_ac.sp", "foreach node 1 2 3\nac lin 1 1meg 1meg\nend")
    with pytest.raises(budget.BudgetError, match="sits in a loop"):
        budget.ac_points(deck)


def test_a_tran_count_of_an_ac_only_deck_fails(tmp_path):
    deck = write_deck(tmp_path, "ac_only.sp", "ac lin 1 1meg 1meg")
    with pytest.raises(budget.BudgetError, match="ac_only.sp has no tran line"):
        budget.time_points(deck)


def add_ac_bench(case, analyses, ac_cost="sw = 500"):
    write_deck(case / "benches" / "tiny", "sweep.sp", analyses)
    with (case / "signoff" / "tiny.toml").open("a") as configuration:
        configuration.write('\n[[bench]]\nname = "sweep"\ndeck = "benches/tiny/sweep.sp"\ncell = "sw"\n')
    if ac_cost:
        with (case / "benches" / "budget.toml").open("a") as budgets:
            budgets.write(f"\n[ac_cost_us.tiny]\n{ac_cost}\n")


def test_ac_bench_hand_calculation(case):
    add_ac_bench(case, "ac lin 1 1meg 1meg\nac dec 10 1k 1meg")
    sweep = {bench.name: bench for bench in budget.plan("tiny", case).benches}["sweep"]

    # sw's 12 devices, 2 + 32 AC points, a run at each of three corners, 500 us an AC point
    assert (sweep.devices, sweep.points, sweep.ac_points, sweep.runs) == (12, 0, 34, 3)
    assert sweep.device_points == 12 * 34 * 3
    assert sweep.cpu_s == pytest.approx(12 * 34 * 3 * 500e-6)


def test_deck_with_tran_and_ac_costs_each_at_its_own_rate(case):
    add_ac_bench(case, "tran 5p 16n 0 10p\nac lin 2 1meg 2meg")
    sweep = {bench.name: bench for bench in budget.plan("tiny", case).benches}["sweep"]

    # 1840 time points at 25 us, 3 AC points at 500 us
    assert (sweep.points, sweep.ac_points) == (1840, 3)
    assert sweep.device_points == 12 * (1840 + 3) * 3
    assert sweep.cpu_s == pytest.approx(12 * 3 * (1840 * 25 + 3 * 500) * 1e-6)


def test_ac_bench_without_a_measured_ac_cost_fails(case):
    add_ac_bench(case, "ac lin 1 1meg 1meg", ac_cost=None)
    with pytest.raises(budget.BudgetError, match=re.escape("bench sweep: benches/budget.toml has no measured AC cost "
                                                           "of sw (ac_cost_us.tiny.sw)")):
        budget.plan("tiny", case)


@pytest.mark.parametrize("value", ["0", "-500", '"slow"'])
def test_an_ac_cost_that_is_no_positive_number_fails(case, value):
    add_ac_bench(case, "ac lin 1 1meg 1meg", ac_cost=f"sw = {value}")
    with pytest.raises(budget.BudgetError, match="ac_cost_us.tiny.sw"):
        budget.plan("tiny", case)


def test_ac_bench_just_past_the_cpu_budget_fails(case):
    add_ac_bench(case, "ac lin 1 1meg 1meg")
    planned = budget.plan("tiny", case)
    assert dataclasses.replace(planned, cpu_budget=planned.cpu_s - 0.01).over
    assert not dataclasses.replace(planned, cpu_budget=planned.cpu_s + 0.01).over


def test_frontend_counts_the_cells_placed_in_it():
    sized = budget.record.read(ROOT / "sizing" / "sg13g2.json")
    frontend = sized.cell("frontend")
    placed = {instance.cell: 0 for instance in frontend.instances}
    for instance in frontend.instances:
        placed[instance.cell] += 1
    assert placed == {"divider4": 1, "bootsw_half": 8}

    # its own C_BB and trim devices, eight halves and the divider
    expected = (budget.cell_devices(frontend) + 8 * budget.cell_devices(sized.cell("bootsw_half"))
                + budget.cell_devices(sized.cell("divider4")))
    assert budget.placed_devices(sized, "frontend") == expected


def test_nodes_plans_its_operating_points_and_frequency_points():
    nodes = {bench.name: bench for bench in budget.plan("sg13g2").benches}["nodes"]
    sized = budget.record.read(ROOT / "sizing" / "sg13g2.json")

    # nine ac lines of one point, each after its operating point, at each of three corners
    assert (nodes.cell, nodes.points, nodes.ac_points, nodes.runs) == ("frontend", 0, 18, 3)
    assert nodes.devices == budget.placed_devices(sized, "frontend")
    assert nodes.cpu_s == pytest.approx(nodes.devices * 18 * 3 * nodes.ac_cost_us * 1e-6)
