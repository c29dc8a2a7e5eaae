"""The datasheet takes min, typ and max over the corners, refuses incomplete or unreadable runs, and names a run only by its own commit."""

import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import datasheet  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")

VALUES = {
    "vgs_on": ("%", (2.7, 2.4, 3.0)),
    "stress": ("V", (1.275, 1.253, 1.302)),
    "gate_rise": ("ps", (70, 99.5, 50)),
    "gate_fall": ("ps", (68.8, 85.4, 56.6)),
    "cb_settle": ("%", (0.29, 0.78, 0.17)),
}

LOGS = {
    "vgs_on": "vgs_lo_v = 0.89\nvgs_mid_v = {v}\nvgs_hi_v = 0.85\nron_lo_ohm = 5.9\nron_mid_ohm = 6.4\nron_hi_ohm = 7.1\n"
              "bb_lo_v = 0.41\nbb_dc_v = {bb}\nbb_hi_v = 0.80\ndev_pct = 2.7\nron_dev_pct = 10.5\na_pump_v = 0.96\n"
              "cb_short_mv = 0.5\n",
    "edges": "rise_ps = 68.5\nfall_ps = 68.8\ng_high_v = 1.52\ng_low_v = 0.026\nclk_rise_ps = 55.0\nclk_fall_ps = 54.4\n"
             "idd_ua = 2541\n",
    "cbstep": "err_pct = 0.29\nerr_settled_pct = 0.29\ntau_ps = 332.4\n",
    "stress": "max_v = 1.302\nstress_max_v = 1.297\nhold_max_v = 1.302\n",
}

RUN_SP = """* run at tt, 1.2 V, 27 C
.param vdd=1.2
.param flo=1000000000.0
.param vbb=0.6
.param lift=0.13
.param cbb=1.6e-11
.param tedge=1.5e-11
.param tper={1/flo}
vdd vdd 0 {vdd}
vrf src 0 {vbb+lift}
rsrc src rf 50
xdut rf bb bb clk vdd 0 bootsw
.end
"""


def values_csv(values=VALUES, netlist="layout"):
    lines = ["row,where,value,unit,netlist"]
    for row, (unit, figures) in values.items():
        lines += [f"{row},{corner},{value},{unit},{netlist}" for corner, value in zip(CORNERS, figures)]
    return "\n".join(lines) + "\n"


def edges_dat(path):
    """Two gate pulses a period apart, enough for the plot."""
    t = np.arange(0, 16e-9, 10e-12)
    g = np.where((t % 1e-9) < 0.25e-9, 1.5, 0.0)
    np.savetxt(path, np.column_stack((t, g, g, g, -2.5e-3 * np.ones_like(t), 0.6 * np.ones_like(t))), fmt="%.6e",
               header="time v(clk) v(xdut.ck) v(xdut.g) i(vdd) v(bb)", comments="")


def project(tmp_path, values=None, commit_inputs=True, logs=LOGS):
    """A small committed project with one signoff run of it."""
    for folder in ("signoff",):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for name in ("views/sg13g2/bootsw.lef", "doc/datasheets/cells.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    bench = tmp_path / "benches" / "edges.sp"
    bench.parent.mkdir()
    bench.write_text("* edges\n")

    run = tmp_path / "build" / "signoff" / "sg13g2"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values_csv() if values is None else values)
    for bench_name, text in logs.items():
        for index, corner in enumerate(CORNERS):
            folder = run / "spec" / bench_name / corner
            folder.mkdir(parents=True)
            log = "command.log" if bench_name == "stress" else "post.log"
            (folder / log).write_text(text.replace("{v}", str(0.87 - 0.05 * index))
                                             .replace("{bb}", str(0.6 - 0.004 * index)))
            if bench_name == "edges":
                (folder / "run.sp").write_text(RUN_SP)
                edges_dat(folder / "edges.dat")
    digest = hashlib.sha256(bench.read_bytes()).hexdigest()
    inputs = {"benches/edges.sp": digest, "build/gds/sg13g2/bootsw.gds": "0" * 64}
    figures = {"bootsw.area_um2": 8213.8, "bootsw.wiring_fF": 690.1}
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs, "figures": figures}))

    git = ["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid"]
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    subprocess.run(git + ["add", "signoff"] + (["benches"] if commit_inputs else []), cwd=tmp_path, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "run"], cwd=tmp_path, check=True)
    return tmp_path


def render(folder):
    return datasheet.render(folder, "sg13g2", ["bootsw"])


def row(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, start
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# worst of one corner's values

@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_of_a_maximum_is_the_largest(values):
    assert datasheet.worst(values, {"max": 10}) == 2.0


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_of_a_minimum_is_the_least(values):
    assert datasheet.worst(values, {"min": 0}) == 1.0


@pytest.mark.parametrize("values", [[44.5, 56.0], [56.0, 44.5]])
def test_worst_of_a_window_is_the_nearest_bound(values):
    assert datasheet.worst(values, {"min": 42.5, "max": 57.5}) == 56.0


@pytest.mark.parametrize("values", [[43.0, 55.0], [55.0, 43.0]])
def test_worst_of_a_window_can_be_the_low_side(values):
    assert datasheet.worst(values, {"min": 42.5, "max": 57.5}) == 43.0


# rows over the corners

def test_a_row_gives_min_typ_max_over_the_corners(tmp_path):
    text = render(project(tmp_path))
    assert row(text, "| Gate of M0, 10-90 % rise")[1:] == ["edges", "50", "70", "99.5", "ps", "at most 100"]


def test_min_and_max_do_not_follow_the_corner_order(tmp_path):
    swapped = dict(VALUES, gate_rise=("ps", (70, 50, 99.5)))
    text = render(project(tmp_path, values_csv(swapped)))
    assert row(text, "| Gate of M0, 10-90 % rise")[2:5] == ["50", "70", "99.5"]


def test_the_worst_sample_of_a_corner_is_taken(tmp_path):
    extra = values_csv() + "gate_rise,tt,80,ps,layout\n"
    text = render(project(tmp_path, extra))
    assert row(text, "| Gate of M0, 10-90 % rise")[3] == "80"


def test_characterised_figures_and_layout(tmp_path):
    text = render(project(tmp_path))
    assert row(text, "| VGS_on of M0 at VBB")[2:6] == ["0.77", "0.87", "0.87", "V"]
    assert row(text, "| supply current from VDD")[3] == "2541"
    assert row(text, "| cell area of bootsw")[3] == "8214"
    assert row(text, "| ss_hot |")[1:] == ["ss", "1.14", "85", "res wcs, cap wcs", "55", "54.4"]
    assert "| VBBS | tied to BB |" in text
    assert ("| RF source | 50 ohm, its DC level lifted above VBB so that BB sits at VBB; vgs_on measured BB at "
            "0.592 to 0.6 V at bias over the corners |") in text
    assert text.count("at commit ") == 1


def test_one_section_for_each_cell(tmp_path):
    text = render(project(tmp_path))
    headings = [line for line in text.splitlines() if line.startswith("#")]
    assert headings == ["# sg13g2: bootsw", "## Operating conditions", "## bootsw", "### Description", "### Pins",
                        "### Characteristics"]
    assert row(text, "| wiring capacitance of the extracted cell of bootsw")[3] == "690.1"


def test_a_cell_missing_from_the_run_stops_the_datasheet(tmp_path):
    folder = project(tmp_path)
    with pytest.raises(datasheet.DatasheetError) as caught:
        datasheet.render(folder, "sg13g2", ["bootsw", "divider4"])
    assert "divider" in str(caught.value) and "\n" not in str(caught.value)


def test_a_figure_not_printed_at_one_corner_is_noted(tmp_path):
    logs = dict(LOGS, cbstep="err_pct = 0.29\nerr_settled_pct = 0.29\ntau_ps not printed: tau fit undefined\n")
    text = render(project(tmp_path, logs=logs))
    assert row(text, "| charger time constant")[2:5] == ["", "", ""]
    assert "The charger time constant from the first two cycles after the step is not printed at tt (tau fit undefined)." in text


# refusals, each one line

def refused(folder, match):
    with pytest.raises(datasheet.DatasheetError, match=match) as error:
        render(folder)
    assert "\n" not in str(error.value)


def test_a_row_missing_at_a_corner_is_refused(tmp_path):
    missing = values_csv().replace("stress,ss_hot,1.253,V,layout\n", "")
    refused(project(tmp_path, missing), "row stress has no value at ss_hot")


def test_a_garbled_values_line_is_refused(tmp_path):
    refused(project(tmp_path, values_csv() + "gate_rise,tt,fast,ps,layout\n"), "can't be read")


def test_a_schematic_value_is_refused(tmp_path):
    refused(project(tmp_path, values_csv(netlist="schematic")), "schematic")


def test_inputs_not_committed_are_refused(tmp_path):
    refused(project(tmp_path, commit_inputs=False), "differ from commit")


def test_a_missing_report_is_refused(tmp_path):
    folder = project(tmp_path)
    (folder / "build" / "signoff" / "sg13g2" / "report.json").unlink()
    refused(folder, "report.json")


def test_a_garbled_report_is_refused(tmp_path):
    folder = project(tmp_path)
    (folder / "build" / "signoff" / "sg13g2" / "report.json").write_text("{verdict")
    refused(folder, "not JSON")


def test_a_garbled_post_line_is_refused(tmp_path):
    refused(project(tmp_path, logs=dict(LOGS, edges=LOGS["edges"].replace("idd_ua = 2541", "idd_ua = lots"))),
            "can't be read")


def test_a_post_log_without_the_figure_is_refused(tmp_path):
    refused(project(tmp_path, logs=dict(LOGS, edges=LOGS["edges"].replace("idd_ua = 2541\n", ""))),
            "no figure idd_ua")


def test_a_missing_post_log_is_refused(tmp_path):
    folder = project(tmp_path)
    (folder / "build" / "signoff" / "sg13g2" / "spec" / "cbstep" / "ff_cold" / "post.log").unlink()
    refused(folder, "post.log")


def test_a_missing_bench_folder_is_refused(tmp_path):
    folder = project(tmp_path)
    shutil.rmtree(folder / "build" / "signoff" / "sg13g2" / "spec" / "vgs_on" / "ss_hot")
    refused(folder, "did not simulate vgs_on at ss_hot")


def test_a_missing_area_is_refused(tmp_path):
    folder = project(tmp_path)
    report = folder / "build" / "signoff" / "sg13g2" / "report.json"
    data = json.loads(report.read_text())
    del data["figures"]["bootsw.area_um2"]
    report.write_text(json.dumps(data))
    refused(folder, "no figure bootsw.area_um2")


def test_a_lef_without_a_pin_is_refused(tmp_path):
    folder = project(tmp_path)
    lef = folder / "views" / "sg13g2" / "bootsw.lef"
    lef.write_text(lef.read_text().replace("PIN VBBS", "PIN VBBX"))
    refused(folder, "no direction for VBBS")


def test_a_pin_without_a_function_is_refused(tmp_path):
    folder = project(tmp_path)
    cells = folder / "doc" / "datasheets" / "cells.toml"
    cells.write_text("\n".join(line for line in cells.read_text().splitlines() if not line.startswith("CLK =")))
    refused(folder, "no function of bootsw's pin CLK")


def test_a_deck_without_a_parameter_is_refused(tmp_path):
    folder = project(tmp_path)
    deck = folder / "build" / "signoff" / "sg13g2" / "spec" / "edges" / "tt" / "run.sp"
    deck.write_text(RUN_SP.replace(".param cbb=1.6e-11\n", ""))
    refused(folder, "no plain value of cbb")


# plots

def test_write_draws_small_plots_and_links_them(tmp_path):
    folder = project(tmp_path)
    written = datasheet.write(folder, "sg13g2", ["bootsw"])
    text = (folder / "doc" / "datasheets" / "sg13g2.md").read_text()
    for name in ("gate.png", "vgs_on_vbb.png"):
        path = folder / "doc" / "datasheets" / "sg13g2" / name
        assert path in written
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < datasheet.PLOT_LIMIT
        assert f"(sg13g2/{name})" in text


def test_a_garbled_waveform_stops_the_plot(tmp_path):
    folder = project(tmp_path)
    path = folder / "build" / "signoff" / "sg13g2" / "spec" / "edges" / "ff_cold" / "edges.dat"
    lines = path.read_text().splitlines()
    lines[5] = "garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="edges.dat"):
        datasheet.write(folder, "sg13g2", ["bootsw"])


def test_a_gate_plot_needs_three_clock_rises(tmp_path):
    folder = project(tmp_path)
    path = folder / "build" / "signoff" / "sg13g2" / "spec" / "edges" / "tt" / "edges.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:220]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="three are needed"):
        datasheet.write(folder, "sg13g2", ["bootsw"])


# divider4

DIVIDER_LOG = ("duty_min_pct = {low}\nduty_max_pct = 24.0\noverlap_ps = 9.96\nskew_ps = 23.7\nedge_ps = 56.3\n"
               "reset_high_v = 0.346\nreset_hold_vdd_v = 0.678\nfirst_phase = 0\nphase_errors = 0\nidd_ua = 3214\n")


def with_divider(folder, lows=(22.6, 21.1, 23.1)):
    shutil.copy(ROOT / "views" / "sg13g2" / "divider4.lef", folder / "views" / "sg13g2" / "divider4.lef")
    run = folder / "build" / "signoff" / "sg13g2"
    for corner, low in zip(CORNERS, lows):
        (run / "spec" / "divider" / corner).mkdir(parents=True)
        (run / "spec" / "divider" / corner / "post.log").write_text(DIVIDER_LOG.replace("{low}", str(low)))
    report = json.loads((run / "report.json").read_text())
    report["figures"].update({"divider4.area_um2": 3980.2, "divider4.wiring_fF": 1200.5})
    (run / "report.json").write_text(json.dumps(report))
    return folder


def test_divider_figures_come_with_divider4(tmp_path):
    text = datasheet.render(with_divider(project(tmp_path)), "sg13g2", ["bootsw", "divider4"])
    # the least duty is at ss_hot, after tt in the corner order
    assert row(text, "| narrowest phase")[1:6] == ["divider", "21.1", "22.6", "23.1", "%"]
    assert row(text, "| RSTN | input |")[2].startswith("reset, low holds every phase low")
    assert "CK2X of 2 GHz" in text
    assert [line for line in text.splitlines() if line.startswith("| cell area")][1].split("|")[4].strip() == "3980"


def test_bootsw_alone_needs_no_divider_run(tmp_path):
    text = render(project(tmp_path))
    assert "narrowest phase" not in text and "CK2X" not in text


def test_a_divider_log_without_a_figure_is_refused(tmp_path):
    folder = with_divider(project(tmp_path))
    log = folder / "build" / "signoff" / "sg13g2" / "spec" / "divider" / "tt" / "post.log"
    log.write_text(log.read_text().replace("overlap_ps = 9.96\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="has no figure overlap_ps"):
        datasheet.render(folder, "sg13g2", ["bootsw", "divider4"])


def test_each_cell_has_its_own_section(tmp_path):
    text = datasheet.render(with_divider(project(tmp_path)), "sg13g2", ["bootsw", "divider4"])
    headings = [line for line in text.splitlines() if line.startswith("#")]
    assert headings == ["# sg13g2: bootsw, divider4", "## Operating conditions",
                        "## bootsw", "### Description", "### Pins", "### Characteristics",
                        "## divider4", "### Description", "### Pins", "### Characteristics"]
    divider = text[text.index("## divider4"):]
    assert "| narrowest phase, high time over the LO period | divider |" in divider
    assert row(text, "| cell area of divider4")[3] == "3980"
    assert "| narrowest phase" not in text[:text.index("## divider4")]


def centring_root(tmp_path, placed=None):
    import test_centroid
    for name in ("signoff/sg13g2.toml", "sizing/sg13g2.json"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    gds = tmp_path / "build" / "gds" / "sg13g2" / "frontend.gds"
    gds.parent.mkdir(parents=True)
    if placed is not None:
        test_centroid.write(gds, placed, test_centroid.units())
    return tmp_path


@pytest.mark.parametrize("path, dx", [(1, 0.4), (2, 0.2)])
def test_the_frontend_row_gives_the_largest_offset(tmp_path, path, dx):
    import test_centroid
    placed = test_centroid.shifted(test_centroid.shifted(test_centroid.halves(), path, 2 * dx), 3 - path, 2 * 0.1)
    offset, step = datasheet.centring(centring_root(tmp_path, placed), "sg13g2")
    assert (offset, step) == (pytest.approx(dx), 0.5)


def test_the_frontend_row_needs_its_layout(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no layout at"):
        datasheet.centring(centring_root(tmp_path), "sg13g2")


def test_the_frontend_rows_need_the_branch_lengths(tmp_path):
    root = centring_root(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="phase branches can't be read: no branch lengths"):
        datasheet.routed(root, "sg13g2")
    routes = {"pitch_um": 2.24, "branches_um": {f"P{phase}{half}": 100.0 + phase for phase in range(4) for half in "ab"}}
    (root / "build" / "gds" / "sg13g2" / "frontend.routes.json").write_text(json.dumps(routes))
    assert datasheet.routed(root, "sg13g2") == (2.24, routes["branches_um"])


def test_a_deck_log_gives_only_its_lone_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nc_rf_ff = 1251.6\n"
                   " Reference value :  1.00000e+07\ntrim_range_ff = 3214.05\n")
    assert datasheet.read_log(log, deck=True) == ({"c_rf_ff": 1251.6, "trim_range_ff": 3214.05}, {})
    with pytest.raises(datasheet.DatasheetError, match="can't be read"):
        datasheet.read_log(log)


def test_a_deck_log_with_a_garbled_figure_is_refused(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("c_rf_ff = lots\n")
    with pytest.raises(datasheet.DatasheetError, match="c_rf_ff = lots"):
        datasheet.read_log(log, deck=True)


def test_rows_whose_testbench_is_not_built_are_left_out(tmp_path):
    run = datasheet.Run(project(tmp_path, values=values_csv(VALUES | FRONTEND_STRESS)), "sg13g2")
    names = [row["name"] for row, _, _ in datasheet.spec_rows(run, ["bootsw", "frontend"])]
    assert names == [row["name"] for row, _, _ in datasheet.spec_rows(run, ["bootsw"])] + ["frontend_stress"]
    assert "bb_bandwidth" not in names and "iip3_gain" not in names and "vgs_on" in names


FRONTEND_STRESS = {"frontend_stress": ("V", (1.274, 1.218, 1.348))}


def test_a_row_of_the_configuration_gives_its_worst_corner(tmp_path):
    run = datasheet.Run(project(tmp_path, values=values_csv(VALUES | FRONTEND_STRESS)), "sg13g2")
    rows = datasheet.spec_rows(run, ["frontend"])
    assert [(row["name"], values, unit) for row, values, unit in rows] == [
        ("frontend_stress", [1.274, 1.218, 1.348], "V")]
    assert datasheet.spread(rows[0][1]) == ("1.218", "1.274", "1.348")
    assert datasheet.limit_text(rows[0][0]) == "at most 1.32"


def test_a_configuration_row_missing_at_a_corner_is_refused(tmp_path):
    values = values_csv(VALUES | FRONTEND_STRESS).replace("frontend_stress,ss_hot,1.218,V,layout\n", "")
    run = datasheet.Run(project(tmp_path, values=values), "sg13g2")
    with pytest.raises(datasheet.DatasheetError, match="row frontend_stress has no value at ss_hot"):
        datasheet.spec_rows(run, ["frontend"])
