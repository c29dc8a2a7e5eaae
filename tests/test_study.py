"""The idealised-driver study's own logic: ranking, sweep, limits, decks and its rows of signoff/pending."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer.measure import iip3  # noqa: E402

SPEC = importlib.util.spec_from_file_location("ideal_drivers", ROOT / "studies" / "ideal_drivers.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


# ranking

@pytest.mark.parametrize("values, holds", [
    ({"a": 14.0, "b": 22.6, "c": 26.0}, True),
    ({"a": 26.0, "b": 22.6, "c": 14.0}, False),
    ({"a": 14.0, "b": 26.0, "c": 22.6}, False),
    ({"a": 22.6, "b": 14.0, "c": 26.0}, False),
    ({"a": 18.3, "b": 18.4, "c": 18.5}, True),
])
def test_ranking_of_unequal_values_in_every_order(values, holds):
    assert study.ranking(values) is holds


@pytest.mark.parametrize("values", [
    {"a": 14.0, "b": 22.6, "c": 22.6},
    {"a": 22.6, "b": 22.6, "c": 26.0},
    {"a": 14.0, "b": 22.61, "c": 22.64},
])
def test_a_tie_at_the_reported_tenth_of_a_db_does_not_hold(values):
    assert study.ranking(values) is False


@pytest.mark.parametrize("values", [
    {"a": 14.0, "b": 22.6},
    {"a": 14.0, "b": 22.6, "c": None},
    {"a": 14.0, "b": float("nan"), "c": 26.0},
    {"a": -math.inf, "b": 22.6, "c": 26.0},
    {"a": "14", "b": 22.6, "c": 26.0},
])
def test_a_missing_value_fails(values):
    with pytest.raises(study.StudyError, match="no IIP3"):
        study.ranking(values)


# sweep of (a)

@pytest.mark.parametrize("found, expected", [
    ({0.2: 8.0, 0.3: 12.0, 0.4: 14.8, 0.5: 15.6, 0.6: 14.9}, 0.55),
    ({0.2: 8.0, 0.3: 12.0, 0.4: 14.8, 0.5: 15.6, 0.6: 14.7}, 0.45),
    ({0.2: 8.0, 0.3: 15.0, 0.4: 14.8}, 0.35),
    ({0.3: 17.7, 0.45: 17.6, 0.6: 14.7}, 0.375),
    ({0.3: 14.7, 0.45: 17.6, 0.6: 17.7}, 0.525),
])
def test_each_refinement_is_halfway_to_the_better_neighbour(found, expected):
    assert study.next_offset(found) == pytest.approx(expected)


def test_a_sweep_of_one_offset_cannot_refine():
    with pytest.raises(study.StudyError):
        study.next_offset({0.4: 15.0})


def test_the_sweep_fits_the_run_budget():
    assert study.COARSE + study.REFINED + 2 == study.RUNS <= 10


def test_coarse_offsets_run_from_a_third_of_vdd_below_the_bias_to_the_bias():
    setup = study.Setup.of("sg13g2")
    offsets = setup.coarse_offsets()
    assert offsets[0] == pytest.approx(setup.vbb - setup.vdd / 3)
    assert offsets[-1] == pytest.approx(setup.vbb)
    assert len(offsets) == study.COARSE


# limits of a run

@pytest.mark.parametrize("points, cycles, fails", [
    (250 * 140, 140, False), (250 * 140 + 1, 140, True),
    (250 * 300, 300, False), (250 * 301, 301, True),
])
def test_time_points_and_cycles_just_past_their_limits(points, cycles, fails):
    if fails:
        with pytest.raises(study.StudyError):
            study.check_points(points, cycles)
    else:
        assert study.check_points(points, cycles) <= 250


def test_both_kits_stay_under_300_cycles():
    for name in study.CHIPS:
        assert study.Setup.of(name).cycles <= study.MAX_CYCLES


@pytest.mark.parametrize("text, status, reason", [
    ("Circuit: x\nError on line 12\nideal_drivers: end\n", 0, "ngspice: Error"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-08\ntran simulation(s) aborted\n", 0, "ngspice"),
    ("Circuit: x\nideal_drivers: end\n", 1, "status 1"),
    ("Circuit: x\nNo. of Data Rows : 7740\n", 0, "before the end"),
    ("", 0, "before the end"),
])
def test_an_ngspice_log_that_cannot_be_trusted_fails(text, status, reason):
    with pytest.raises(study.StudyError, match=reason):
        study.check_log(text, status)


def test_a_clean_log_passes():
    study.check_log("Circuit: x\nNo. of Data Rows : 24000\nideal_drivers: end\n", 0)


def test_a_kit_that_is_not_there_fails():
    with pytest.raises(study.StudyError, match="nokit"):
        study.Setup.of("nokit")


# decks

@pytest.mark.parametrize("name", study.CHIPS)
@pytest.mark.parametrize("run", [study.Run("a", 0.4), study.Run("b"), study.Run("c")])
def test_deck_holds_the_records_switch_and_the_drivers_gate(name, run, tmp_path):
    setup = study.Setup.of(name)
    text = study.deck(setup, run)
    lines = text.splitlines()
    assert lines[0].startswith(f"* ideal_drivers {name} {run.name}: four-path filter")
    switches = [line for line in lines if line.startswith("xm")]
    assert len(switches) == 4
    m0 = setup.m0
    for line in switches:
        assert f"w={m0.w:g}" in line and f"l={m0.l:g}" in line and f"={m0.ng}" in line
    gates = [line for line in lines if line.startswith("bg")]
    assert len(gates) == 4
    expected = {"a": "v = v(ck0) + 0.4", "b": "v = v(ck0) + v(bbi_p)", "c": f"v = v(ck0) / {setup.vdd:g} * (v(bbi_p) + {setup.vdd:g})"}
    assert gates[0].endswith(expected[run.driver])
    assert f"tran {1 / setup.chip.f_lo / study.STEPS_PER_CYCLE:.6g} 1.4e-07 " in text
    (tmp_path / "run.sp").write_text(text)
    assert iip3.tone_power(tmp_path / "run.sp") == pytest.approx(setup.tone_dbm)


def clock_waves(setup, t):
    waves = []
    for index in range(4):
        expression = study.clock_source(setup, index).split(" v = ", 1)[1]
        waves.append(eval(expression, {"floor": np.floor, "min": np.minimum, "max": np.maximum, "time": t}))
    return waves


def up(t, wave, level):
    return t[np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]]


@pytest.mark.parametrize("name", study.CHIPS)
def test_clocks_are_a_quarter_period_each_in_turn_with_the_records_edge(name):
    setup = study.Setup.of(name)
    period = 1 / setup.chip.f_lo
    start = 3 * period - period / 8
    t = np.arange(start, start + period, period / 100000)
    waves = clock_waves(setup, t)
    half, low, high = setup.vdd / 2, 0.1 * setup.vdd, 0.9 * setup.vdd
    for index, wave in enumerate(waves):
        rise = up(t, wave, half)
        fall = t[np.nonzero((wave[:-1] > half) & (wave[1:] <= half))[0]]
        assert len(rise) == len(fall) == 1
        assert (rise[0] - 3 * period) / period == pytest.approx(index / 4, abs=1e-4)
        assert (fall[0] - rise[0]) % period / period == pytest.approx(0.25, abs=1e-4)
        edge = up(t, wave, high)[0] - up(t, wave, low)[0]
        assert edge == pytest.approx(setup.edge, rel=0.01)
        assert wave.min() >= 0 and wave.max() <= setup.vdd * (1 + 1e-12)
    assert np.all(sum(wave > half for wave in waves) <= 1)


# signoff/pending

PENDING = """# Open items of anapathsizer
sg13g2:spec:iip3_gain        not built yet: frontend, convfe and the iip3 testbench
study:*              not built yet: the idealised-driver study
study:sg13g2:ranking         old finding
study:sg13g2:slope           another study row that the ranking does not own
study:nokit:ranking          a row of a chip that the study did not run
layout:sky130:por            not built yet: por
"""


def test_pending_keeps_every_other_row_and_replaces_its_own(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    rows = {"study:sky130:ranking": "the ranking does not hold: (a) 19.0 dBm, (b) 18.0 dBm, (c) 24.5 dBm"}
    study.update_pending(path, ("sg13g2", "sky130"), rows).replace(path)
    lines = path.read_text().splitlines()
    assert lines == ["# Open items of anapathsizer",
                     "sg13g2:spec:iip3_gain        not built yet: frontend, convfe and the iip3 testbench",
                     "study:sky130:ranking         the ranking does not hold: (a) 19.0 dBm, (b) 18.0 dBm, (c) 24.5 dBm",
                     "study:sg13g2:slope           another study row that the ranking does not own",
                     "study:nokit:ranking          a row of a chip that the study did not run",
                     "layout:sky130:por            not built yet: por"]


def test_pending_loses_the_studys_rows_when_every_ranking_holds(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    study.update_pending(path, ("sg13g2", "sky130"), {}).replace(path)
    text = path.read_text()
    assert "study:*" not in text and "study:sg13g2:ranking" not in text
    assert text.count("\n") == PENDING.count("\n") - 2


def test_pending_that_is_missing_fails(tmp_path):
    with pytest.raises(study.StudyError, match="can't be read"):
        study.update_pending(tmp_path / "pending", ("sg13g2",), {})


def outcome(driver, value, offset=0.0):
    result = iip3.Result(tone_dbm=-16.0, tones_hz=(30e6, 40e6), im3_hz=(20e6, 50e6), fundamental_dbv=(-19.0, -19.5),
                         im3_dbv=(-90.0, -90.0), im3_in_dbm=(-80.0, -80.0), iip3_each_dbm=(value, value + 1))
    return study.Outcome(study.Run(driver, offset), result, 0.59, 170.0, 5.0)


@pytest.mark.parametrize("b, rows", [(20.0, 0), (13.0, 1)])
def test_a_wrong_ranking_gets_a_row_with_its_numbers(b, rows):
    found = study.Study(study.Setup.of("sg13g2"), [outcome("a", 12.0, 0.4), outcome("a", 15.6, 0.5125),
                                                     outcome("b", b), outcome("c", 28.9)])
    made = study.pending_rows([found], "abc123")
    assert len(made) == rows
    if rows:
        reason = made["study:sg13g2:ranking"]
        assert "(a) 15.6 dBm at V_OFFSET 0.5125 V" in reason and "(b) 13.0 dBm" in reason and "(c) 28.9 dBm" in reason


def test_a_study_without_a_driver_fails():
    found = study.Study(study.Setup.of("sg13g2"), [outcome("a", 12.0, 0.4), outcome("c", 28.9)])
    with pytest.raises(study.StudyError, match=r"driver \(b\)"):
        found.holds()
