"""The two-tone IIP3 extractor against a hand-calculated cubic, at its limits and on bad input."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer.measure import iip3  # noqa: E402
from anapathsizer.measure.waveforms import MeasureError  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
OHM = 50
STEP = 2e-12
END = 150e-9


def power_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * OHM) / 1e-3)


def grid(jitter=False):
    t = np.arange(0, END + STEP / 2, STEP)
    if jitter:
        # uneven steps, as ngspice takes them
        t[1:-1] += np.random.default_rng(1).uniform(-0.4, 0.4, len(t) - 2) * STEP
    return t


def two_tones(t, amplitude):
    return amplitude * (np.cos(2 * math.pi * 30e6 * t) + np.cos(2 * math.pi * 40e6 * t + 0.7))


def cubic(a1, a2, a3, below_db=30, jitter=False):
    """Output of y = a1 x + a2 x^2 + a3 x^3 for two tones below_db under the cubic's IIP3, and the tone power."""
    expected = math.sqrt(4 / 3 * abs(a1 / a3))
    amplitude = expected * 10 ** (-below_db / 20)
    t = grid(jitter)
    x = two_tones(t, amplitude)
    return t, a1 * x + a2 * x ** 2 + a3 * x ** 3, power_dbm(amplitude), power_dbm(expected)


# hand calculation

@pytest.mark.parametrize("a2", [0.0, 3.0, -40.0, 500.0])
@pytest.mark.parametrize("a1, a3", [(1.0, -0.1), (4.0, 2.5), (0.3, -20.0)])
def test_cubic_gives_its_iip3_for_any_a2(a1, a2, a3):
    t, y, tone, expected = cubic(a1, a2, a3)
    result = iip3.extract(t, y, tone)
    assert result.iip3_dbm == pytest.approx(expected, abs=0.1)
    assert all(value == pytest.approx(expected, abs=0.1) for value in result.iip3_each_dbm)


def test_cubic_on_uneven_steps():
    t, y, tone, expected = cubic(1.0, 10.0, -0.2, jitter=True)
    assert iip3.extract(t, y, tone).iip3_dbm == pytest.approx(expected, abs=0.1)


def test_iip3_is_a_power_so_a_gain_does_not_move_it():
    t, y, tone, _ = cubic(1.0, 2.0, -0.1)
    assert iip3.extract(t, 7.5 * y, tone).iip3_dbm == pytest.approx(iip3.extract(t, y, tone).iip3_dbm, abs=1e-6)


def test_two_powers_of_a_cubic_have_an_im3_slope_of_three():
    t, low, tone, expected = cubic(1.0, 5.0, -0.1, below_db=36)
    _, high, loud, _ = cubic(1.0, 5.0, -0.1, below_db=30)
    first, second = iip3.extract(t, low, tone), iip3.extract(t, high, loud)
    slope, spread = iip3.two_powers(first, second)
    assert loud - tone == pytest.approx(6.0)
    assert slope == pytest.approx(3.0, abs=0.02)
    assert spread < 0.05
    assert second.im3_in_dbm[0] - first.im3_in_dbm[0] == pytest.approx(18.0, abs=0.1)


def test_each_bin_is_referred_through_the_response_of_its_own_frequency():
    # a one-pole baseband of 35 MHz: the IM3 bins, 0.001 of the tone at the input, are filtered like the tones
    t = grid()
    gain = {f: 1 / math.sqrt(1 + (f / 35e6) ** 2) for f in (20e6, 30e6, 40e6, 50e6)}
    amplitude = 0.05
    y = sum(gain[f] * amplitude * np.cos(2 * math.pi * f * t) for f in (30e6, 40e6))
    y = y + sum(gain[f] * 1e-3 * amplitude * np.cos(2 * math.pi * f * t) for f in (20e6, 50e6))
    result = iip3.extract(t, y, power_dbm(amplitude))
    for value in result.iip3_each_dbm:
        assert value == pytest.approx(power_dbm(amplitude) + 30.0, abs=0.01)


# the worse IM3

@pytest.mark.parametrize("low, high, worse", [(1e-4, 3e-4, 1), (3e-4, 1e-4, 0)])
def test_the_worse_im3_bin_sets_iip3(low, high, worse):
    t = grid()
    y = two_tones(t, 0.1) + low * np.cos(2 * math.pi * 20e6 * t) + high * np.cos(2 * math.pi * 50e6 * t)
    result = iip3.extract(t, y, -10.0)
    assert result.iip3_dbm == min(result.iip3_each_dbm)
    assert result.iip3_each_dbm.index(result.iip3_dbm) == worse
    assert result.worse_hz == (20e6, 50e6)[worse]
    assert abs(result.iip3_each_dbm[0] - result.iip3_each_dbm[1]) == pytest.approx(10 * math.log10(3), abs=0.01)


# tone plan (review R3)

def test_tones_that_put_second_order_products_on_the_im3_bins_are_refused():
    with pytest.raises(MeasureError, match="second-order"):
        iip3.im3_bins((20e6, 30e6))


@pytest.mark.parametrize("tones, reason", [((30e6, 35e6), "grid"), ((30e6, 30e6), "equal"), ((30e6, 70e6), "not a baseband"),
                                           ((30e6,), "two needed")])
def test_a_tone_plan_off_the_grid_or_degenerate_is_refused(tones, reason):
    with pytest.raises(MeasureError, match=reason):
        iip3.im3_bins(tones)


def test_a_window_that_is_not_whole_grid_periods_is_refused():
    t, y, tone, _ = cubic(1.0, 0.0, -0.1)
    with pytest.raises(MeasureError, match="grid"):
        iip3.extract(t, y, tone, length=95e-9)


# limits of the slope check

def result(tone, im3_in, iip3_each):
    return iip3.Result(tone_dbm=tone, tones_hz=(30e6, 40e6), im3_hz=(20e6, 50e6), fundamental_dbv=(-20.0, -20.0),
                       im3_dbv=(-90.0, -90.0), im3_in_dbm=(im3_in, im3_in), iip3_each_dbm=(iip3_each, iip3_each))


@pytest.mark.parametrize("slope, fails", [(3.29, False), (3.31, True), (2.71, False), (2.69, True)])
def test_im3_slope_just_inside_and_past_its_limit(slope, fails):
    lower, upper = result(-20.0, -80.0, 10.0), result(-10.0, -80.0 + 10 * slope, 10.5)
    if fails:
        with pytest.raises(MeasureError, match="slope"):
            iip3.two_powers(lower, upper)
    else:
        assert iip3.two_powers(lower, upper)[0] == pytest.approx(slope)


@pytest.mark.parametrize("spread, fails", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_iip3_spread_just_inside_and_past_one_db(spread, fails):
    lower, upper = result(-20.0, -80.0, 10.0), result(-10.0, -50.0, 10.0 + spread)
    if fails:
        with pytest.raises(MeasureError, match="moves"):
            iip3.two_powers(lower, upper)
    else:
        assert iip3.two_powers(lower, upper)[1] == pytest.approx(abs(spread))


def test_two_powers_in_the_wrong_order_are_refused():
    with pytest.raises(MeasureError, match="not above"):
        iip3.two_powers(result(-10.0, -50.0, 10.0), result(-20.0, -80.0, 10.0))


# missing and garbled input

def write_run(folder, t, y, tone="-16", columns=None):
    table = np.column_stack((t, y / 2, -y / 2))
    names = columns or "time v(bbi_p) v(bbi_n)"
    np.savetxt(folder / "iip3.dat", table, fmt="%.12e", header=names, comments="")
    param = f".param tone_dbm={tone}\n" if tone is not None else ""
    (folder / "run.sp").write_text(f"* synthetic iip3 deck\n{param}vtone1 t1 0 sin(0 0.1 1.03e9)\n.end\n")


def run_cli(folder):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "anapathsizer.measure.iip3", str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = {match[1]: float(match[2]) for line in done.stdout.splitlines() if (match := FIGURE.match(line))}
    return done.returncode, figures, done.stderr


def test_the_post_script_reads_a_run_folder(tmp_path):
    t, y, tone, expected = cubic(1.0, 1.0, -0.1)
    write_run(tmp_path, t, y, tone=f"{tone:.9f}")
    status, figures, _ = run_cli(tmp_path)
    assert status == 0
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert set(figures) == {"iip3_dbm", "iip3_20mhz_dbm", "iip3_50mhz_dbm", "fund_dbv", "im3_dbv"}


def test_a_missing_output_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param tone_dbm=-16\n.end\n")
    status, figures, reason = run_cli(tmp_path)
    assert status == 1 and not figures
    assert "iip3.dat" in reason


@pytest.mark.parametrize("damage", ["words", "short row", "nan", "backwards"])
def test_a_garbled_output_fails(tmp_path, damage):
    t, y, _, _ = cubic(1.0, 1.0, -0.1)
    write_run(tmp_path, t, y)
    lines = (tmp_path / "iip3.dat").read_text().splitlines()
    if damage == "words":
        lines[500] = "Error: timestep too small"
    elif damage == "short row":
        lines[500] = lines[500].split()[0]
    elif damage == "nan":
        lines[500] = " ".join([lines[500].split()[0], "nan", "nan"])
    else:
        lines[500], lines[501] = lines[501], lines[500]
    (tmp_path / "iip3.dat").write_text("\n".join(lines) + "\n")
    status, figures, _ = run_cli(tmp_path)
    assert status == 1 and not figures


def test_a_run_that_stopped_before_the_window_ends_fails(tmp_path):
    t, y, _, _ = cubic(1.0, 1.0, -0.1)
    keep = t < 120e-9
    write_run(tmp_path, t[keep], y[keep])
    status, figures, reason = run_cli(tmp_path)
    assert status == 1 and not figures
    assert "window" in reason


@pytest.mark.parametrize("tone, reason", [(None, "0 times"), ("{pwr}", "plain number")])
def test_a_deck_without_a_plain_tone_power_fails(tmp_path, tone, reason):
    t, y, _, _ = cubic(1.0, 1.0, -0.1)
    write_run(tmp_path, t, y, tone=tone)
    status, figures, text = run_cli(tmp_path)
    assert status == 1 and not figures
    assert reason in text


@pytest.mark.parametrize("tone", [float("nan"), float("inf"), None, "-16", True])
def test_a_tone_power_that_is_no_number_is_refused(tone):
    t, y, _, _ = cubic(1.0, 1.0, -0.1)
    with pytest.raises(MeasureError, match="tone power"):
        iip3.extract(t, y, tone)


@pytest.mark.parametrize("amplitude, reason", [(0.0, "fundamental is zero"), (0.1, "no IM3")])
def test_an_output_without_tones_or_im3_is_refused(amplitude, reason):
    t = grid()
    with pytest.raises(MeasureError, match=reason):
        iip3.extract(t, two_tones(t, amplitude), -16.0)
