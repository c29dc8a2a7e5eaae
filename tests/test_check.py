"""The check's comparison at its 20 % edge in both senses, its reading of ngspice output, and its pending rows."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import check  # noqa: E402


@pytest.mark.parametrize("predicted, missed", [(1.2, False), (1.2001, True), (0.8, False), (0.7999, True)])
def test_a_miss_is_past_twenty_percent_either_way(predicted, missed):
    item = check.compare("ron", "tt", predicted, 1.0, "ohm", "a DC run")
    assert item.missed == missed
    assert (item.error > 0) == (predicted > 1.0)


@pytest.mark.parametrize("simulated", [0.0, float("nan"), "1.0", None])
def test_a_value_that_is_no_number_is_refused(simulated):
    with pytest.raises(check.CheckError):
        check.compare("ron", "tt", 1.0, simulated, "ohm", "a DC run")


def test_figures_are_read_from_the_output():
    text = "Circuit: x\nrise_ps = 87.9\nfall_ps = 85.3\nnoise line\n"
    assert check.figures(text, ["rise_ps", "fall_ps"], "edges") == {"rise_ps": 87.9, "fall_ps": 85.3}


@pytest.mark.parametrize("text, message", [
    ("rise_ps = 87.9\n", "no fall_ps"),
    ("", "no rise_ps"),
    ("rise_ps = fast\nfall_ps = 85\n", "can't be read"),
    ("rise_ps = 1\nrise_ps = 2\nfall_ps = 85\n", "printed twice"),
])
def test_missing_or_garbled_output_is_refused(text, message):
    with pytest.raises(check.CheckError, match=message):
        check.figures(text, ["rise_ps", "fall_ps"], "edges")


def test_pending_keeps_other_rows_and_replaces_its_own(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# head\nsg13g2:spec:bw   not built yet\n"
                    "sizing:sg13g2:tau   old miss (anapathsizer check)\nsizing:sg13g2:m3_tau   the project's own row\n")
    items = [check.compare("tau", "ss_hot", 68.0, 333.0, "ps", "cbstep"),
             check.compare("ron", "tt", 4.3, 4.4, "ohm", "a DC run")]
    check.update_pending(path, "sg13g2", check.pending_rows("sg13g2", items, {"c_bb": "the bw testbench is not built"}))
    lines = path.read_text().splitlines()
    assert lines[:4] == ["# head", "sg13g2:spec:bw   not built yet", "sizing:sg13g2:m3_tau   the project's own row",
                         lines[3]]
    assert lines[3].startswith("sizing:sg13g2:c_bb") and "not checked" in lines[3]
    assert lines[4].startswith("sizing:sg13g2:tau") and "68 ps" in lines[4] and "333 ps" in lines[4]
    assert not any("ron" in line for line in lines)
    assert len(lines) == 5


def test_misses_of_one_quantity_at_two_corners_share_a_row():
    items = [check.compare("ron", "tt", 5.0, 7.0, "ohm", "vgs_on"), check.compare("ron", "ff_cold", 4.0, 6.0, "ohm", "vgs_on")]
    rows = check.pending_rows("sg13g2", items, {})
    assert list(rows) == ["sizing:sg13g2:ron"]
    assert "at tt" in rows["sizing:sg13g2:ron"] and "at ff_cold" in rows["sizing:sg13g2:ron"]
