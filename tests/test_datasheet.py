"""The datasheet takes the worst value per corner, refuses unreadable runs, and names a run only by its own commit."""

import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import datasheet  # noqa: E402

VALUES = """row,where,value,unit,netlist
vgs_on,tt,1.5,%,layout
vgs_on,ss_hot,1.2,%,layout
vgs_on,ff_cold,1.7,%,layout
gate_rise,tt,70,ps,layout
gate_rise,ss_hot,99.5,ps,layout
gate_rise,ff_cold,50,ps,layout
"""


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_of_a_maximum_is_the_largest(values):
    assert datasheet.worst(values, {"max": 10}) == 2.0


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_of_a_minimum_is_the_least(values):
    assert datasheet.worst(values, {"min": 0}) == 1.0


@pytest.mark.parametrize("values", [[44.5, 56.0], [56.0, 44.5]])
def test_worst_of_a_window_is_the_nearest_bound(values):
    assert datasheet.worst(values, {"min": 42.5, "max": 57.5}) == 56.0


def project(tmp_path, values=VALUES, commit_inputs=True):
    """A small committed project with one signoff run of it."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    bench = tmp_path / "benches" / "edges.sp"
    bench.parent.mkdir()
    bench.write_text("* edges\n")
    run = tmp_path / "build" / "signoff" / "sg13g2"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    digest = hashlib.sha256(bench.read_bytes()).hexdigest()
    inputs = {"benches/edges.sp": digest, "build/gds/sg13g2/bootsw.gds": "0" * 64}
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    git = ["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid"]
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    subprocess.run(git + ["add", "signoff"] + (["benches"] if commit_inputs else []), cwd=tmp_path, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "run"], cwd=tmp_path, check=True)
    return tmp_path


def test_rows_show_the_worst_per_corner(tmp_path):
    text = datasheet.render(project(tmp_path), "sg13g2", ["bootsw"])
    rise = [line for line in text.splitlines() if line.startswith("| gate_rise |")]
    assert [line.split("|")[3].strip() for line in rise] == ["tt", "ss_hot", "ff_cold"]
    assert "| 99.5 |" in rise[1]
    assert all("signoff/sg13g2.toml" in line for line in rise)


def test_a_row_missing_from_the_run_says_so(tmp_path):
    text = datasheet.render(project(tmp_path), "sg13g2", ["bootsw"])
    assert "| stress | bootsw | tt | | | | V | at most 1.32 | not measured in this run |" in text


def test_inputs_not_committed_are_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="differ from commit"):
        datasheet.render(project(tmp_path, commit_inputs=False), "sg13g2", ["bootsw"])


def test_a_garbled_values_line_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="can't be read"):
        datasheet.render(project(tmp_path, VALUES + "gate_rise,tt,fast,ps,layout\n"), "sg13g2", ["bootsw"])


def test_a_schematic_value_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="schematic"):
        datasheet.render(project(tmp_path, VALUES.replace("99.5,ps,layout", "99.5,ps,schematic")), "sg13g2", ["bootsw"])


def test_a_missing_report_is_refused(tmp_path):
    folder = project(tmp_path)
    (folder / "build" / "signoff" / "sg13g2" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        datasheet.render(folder, "sg13g2", ["bootsw"])


@pytest.mark.parametrize("values", [[43.0, 55.0], [55.0, 43.0]])
def test_worst_of_a_window_can_be_the_low_side(values):
    assert datasheet.worst(values, {"min": 42.5, "max": 57.5}) == 43.0


def post_log(folder, bench, corner, text, log="post.log"):
    path = folder / "build" / "signoff" / "sg13g2" / "spec" / bench / corner / log
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_figures_without_a_row_come_from_the_post_scripts(tmp_path):
    folder = project(tmp_path)
    post_log(folder, "edges", "ss_hot", "rise_ps = 87.3\nclk_rise_ps = 66.961052\nclk_fall_ps = 67.689\n")
    post_log(folder, "cbstep", "tt", "err_pct = 0.5\nerr_settled_pct = 0.41\ntau_ps not printed: tau fit undefined: "
             "e(2) less its settled value is 0.057 mV, under 0.1 % of the step\n")
    text = datasheet.render(folder, "sg13g2", ["bootsw"]).splitlines()
    assert "| CLK rise (10-90 %) from the testbenches' LO driver | edges | ss_hot | | 66.96 | | ps |" in \
        " ".join(text)
    tau = [line for line in text if line.startswith("| charger time constant") and "| tt |" in line]
    assert len(tau) == 1 and "not printed (tau fit undefined" in tau[0]
    assert any(line.startswith("| CLK fall") and "| tt |" in line and "not measured in this run" in line
               for line in text)


def test_a_garbled_post_line_is_refused(tmp_path):
    folder = project(tmp_path)
    post_log(folder, "edges", "tt", "clk_rise_ps = fast\n")
    with pytest.raises(datasheet.DatasheetError, match="can't be read"):
        datasheet.render(folder, "sg13g2", ["bootsw"])


def test_a_post_log_without_the_figure_is_refused(tmp_path):
    folder = project(tmp_path)
    post_log(folder, "edges", "tt", "rise_ps = 60\n")
    with pytest.raises(datasheet.DatasheetError, match="no figure clk_rise_ps"):
        datasheet.render(folder, "sg13g2", ["bootsw"])


def test_a_missing_post_log_is_refused(tmp_path):
    folder = project(tmp_path)
    (folder / "build" / "signoff" / "sg13g2" / "spec" / "edges" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="post.log"):
        datasheet.render(folder, "sg13g2", ["bootsw"])
