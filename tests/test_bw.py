"""The bw testbench's measurement on made-up complex basebands whose edges are known."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer.measure import bw  # noqa: E402
from anapathsizer.measure.waveforms import MeasureError  # noqa: E402


def first_order(corner_mhz):
    return lambda offset: 1 / math.sqrt(1 + (offset / 1e6 / corner_mhz) ** 2)


def expected_edge(corner_mhz):
    # |H(f)|^2 = |H(10 MHz)|^2 / 2 for a single pole: 1 + (f/fc)^2 = 2 (1 + (10/fc)^2)
    return corner_mhz * math.sqrt(1 + 2 * (10 / corner_mhz) ** 2)


def write_run(folder, upper, lower, stop=150e-9, step=5e-12, sign=bw.UPPER_SIGN):
    """bbi_p, bbi_n, bbq_p and bbq_n about 0.6 V whose I + jQ holds the upper tones at sign x offset."""
    t = np.arange(0, stop + step / 2, step)
    z = np.zeros_like(t, dtype=complex)
    for index, offset in enumerate(bw.OFFSETS_HZ):
        phase = 0.3 * index
        z += 0.01 * upper(offset) * np.exp(1j * (sign * 2 * math.pi * offset * t + phase))
        z += 0.01 * lower(offset) * np.exp(1j * (-sign * 2 * math.pi * offset * t - phase))
    columns = [t, 0.6 + z.real / 2, 0.6 - z.real / 2, 0.6 + z.imag / 2, 0.6 - z.imag / 2]
    lines = [" ".join(bw.COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (folder / "bw.dat").write_text("\n".join(lines) + "\n")
    return folder


def figures(folder):
    return dict(bw.measure(folder))


def test_a_first_order_response_is_read_back_within_1_pct(tmp_path):
    found = figures(write_run(tmp_path, first_order(45.0), first_order(55.0)))
    # 45 MHz gives 47.17 MHz from the 10 MHz tone, 55 MHz gives 56.62 MHz
    assert found["f3db_upper_mhz"] == pytest.approx(expected_edge(45.0), rel=0.01)
    assert found["f3db_lower_mhz"] == pytest.approx(expected_edge(55.0), rel=0.01)
    assert found["centre_mhz"] == pytest.approx((expected_edge(45.0) - expected_edge(55.0)) / 2, abs=0.5)
    assert found["bb_dc_v"] == pytest.approx(0.6, abs=1e-6)


# poles of 42, 48, 56 and 46 MHz give edges of 44.3, 50.0, 57.8 and 48.1 MHz from the 10 MHz tone
@pytest.mark.parametrize("upper, lower, worse", [(42.0, 48.0, "upper"), (48.0, 42.0, "lower"),
                                                 (56.0, 46.0, "upper"), (46.0, 56.0, "lower")])
def test_the_edge_further_from_50_mhz_is_judged_in_either_order(tmp_path, upper, lower, worse):
    found = figures(write_run(tmp_path, first_order(upper), first_order(lower)))
    assert found["f3db_mhz"] == found[f"f3db_{worse}_mhz"]


def test_the_sidebands_follow_the_phase_order(tmp_path):
    # with the opposite order the labels swap and the judged edge stays
    found = figures(write_run(tmp_path, first_order(45.0), first_order(55.0), sign=-bw.UPPER_SIGN))
    assert found["f3db_upper_mhz"] == pytest.approx(expected_edge(55.0), rel=0.01)
    assert found["f3db_mhz"] == pytest.approx(expected_edge(55.0), rel=0.01)


def test_a_response_that_never_falls_by_3_db_fails(tmp_path):
    with pytest.raises(MeasureError, match="upper sideband falls by only"):
        bw.measure(write_run(tmp_path, first_order(200.0), first_order(50.0)))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        bw.measure(tmp_path)


def test_a_run_cut_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="before the window closes"):
        bw.measure(write_run(tmp_path, first_order(45.0), first_order(55.0), stop=120e-9))


def test_the_edge_just_past_3_db_is_interpolated_in_log_frequency():
    # -3 dB falls a third of the way from 40 to 50 MHz in dB, so a third of the way in log frequency
    gains_db = np.array([0.0, -2.0, -2.0 - 3 * (10 * math.log10(2) - 2.0), -6.0])
    magnitudes = 10 ** (gains_db / 20)
    assert bw.edge(bw.OFFSETS_HZ, magnitudes, "upper") == pytest.approx(40 * (50 / 40) ** (1 / 3), rel=1e-9)
