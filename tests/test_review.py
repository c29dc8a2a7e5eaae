"""The review decks' own post scripts, on the synthetic staircase and the ngspice stress case of test_measure."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from test_measure import FIGURE, kit_case, staircase  # noqa: E402

REVIEW = ROOT / "tests" / "cases" / "review"


def review(script, folder):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(REVIEW / script), str(folder)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {match.group(1): float(match.group(2)) for match in map(FIGURE.match, result.stdout.splitlines()) if match}
    return result.returncode, figures, result.stderr


def test_windows_on_the_staircase(tmp_path):
    # Ron settles in the third quarter of each on phase; C_B sits 8, 10 and 12 mV short of BB in the three steps.
    staircase(tmp_path, (1.10, 1.07, 1.05))
    status, figures, errors = review("windows.py", tmp_path)
    assert status == 0, errors
    for name, value in zip(("lo", "mid", "hi"), (4.0, 4.4, 4.9)):
        assert figures[f"ron_{name}_third_quarter_ohm"] == pytest.approx(value, rel=1e-3)
    assert figures["cb_short_at_m3_off_mv"] == pytest.approx(12.0, abs=0.1)


def test_windows_without_a_waveform_fails(tmp_path):
    staircase(tmp_path, (1.10, 1.07, 1.05))
    (tmp_path / "vgs_on.dat").unlink()
    status, figures, errors = review("windows.py", tmp_path)
    assert status != 0 and not figures and "cannot read" in errors


def test_stress_post_reads_the_decks_own_cell(tmp_path):
    simulate = kit_case(tmp_path, "stress_raw", ("run.sp", "cells.spice"))
    simulate("run.sp")
    status, figures, errors = review("stress_post.py", tmp_path)
    assert status == 0, errors
    assert figures["max_v"] == pytest.approx(1.30, abs=1e-3)


# fe_bandwidth's fit of the baseband sidebands

def fe_bandwidth():
    sys.path.insert(0, str(REVIEW))
    import fe_bandwidth as module
    return module


@pytest.mark.parametrize("centre, half", [(-1.5, 45.0), (2.0, 30.0)])
def test_fitted_edges_of_a_shifted_pole(centre, half):
    # a one-pole response about a centre below or above the LO, normalised to the 10 MHz tone
    offsets = np.array([10, 30, 50, 70, -20, -40, -60, -80], dtype=float)
    gains = 1 / np.sqrt(1 + ((offsets - centre) / half) ** 2)
    found, above, below = fe_bandwidth().fitted_edges(offsets, gains / gains[0])
    assert found == pytest.approx(centre, abs=1e-6)
    assert above == pytest.approx(centre + half, rel=1e-6)
    assert below == pytest.approx(half - centre, rel=1e-6)


def test_a_response_that_rises_away_from_its_centre_fails():
    offsets = np.array([10, 30, 50, -20, -40], dtype=float)
    with pytest.raises(fe_bandwidth().MeasureError):
        fe_bandwidth().fitted_edges(offsets, np.sqrt(1 + (offsets / 40) ** 2))
