"""Tests of the kit characterisation: its readers on made-up output, and its tables against separate decks."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from anapathsizer import characterise, kits, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPECS = {"sg13g2": ROOT / "specs" / "sg13g2.toml", "sky130": ROOT / "specs" / "sky130.toml"}
TABLE_KEYS = ["chip", "kit", "corner", "process", "vdd", "temp", "generated", "seconds", "ron", "cap", "gmid",
              "mim_ff_per_um2"]
CAP_KEYS = ["cgg_on_ff_per_um", "cgg_off_ff_per_um", "cj0_ff_per_um", "cj_half_ff_per_um"]
OMEGA = 2 * math.pi * characterise.FREQUENCY


# made-up ngspice output

PLAN = characterise.Plan(vgs=(0.0, 0.025, 0.05), vbs=(0.0, -0.6), lengths=(0.13, 0.26, 0.52), width=10.0)
CORNER = characterise.Corner("tt", "tt", 1.2, 27)
RON_NAMES = ["v(ron_g)", "v(ron_b)", "v(ron_nd)", "i(vron_nd)", "i(vron_pd)"]


def write_dat(path, names, rows):
    lines = [" ".join(["v-sweep", *names])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def ron_rows(sign, conductance):
    rows = []
    for vbs in PLAN.vbs:
        for vgs in PLAN.vgs:
            current = conductance(vgs, vbs) * sign * characterise.RON_VDS
            rows.append([vgs, vgs, vbs, sign * characterise.RON_VDS, -current, current / 2])
    return rows


def write_ron(folder, conductance=lambda vgs, vbs: 1e-3 * (1 + vgs) * (1 + vbs)):
    for name, sign in (("forward", 1), ("reverse", -1)):
        write_dat(folder / f"ron_{name}.dat", RON_NAMES, ron_rows(sign, conductance))


def gmid_names():
    return ["v(gmid_g)", "v(gmid_d)"] + [f"i(vgmid_{r}{index})" for index in (1, 2, 3) for r in "np"]


def write_gmid(folder, slope=25.0, output=0.1):
    """ID = 1 uA exp(slope VGS) (1 + output VDS), so gm/ID is slope and gds/ID is output / (1 + output VDS)."""
    for name, drain in characterise.gds_drains(CORNER).items():
        rows = []
        for vgs in characterise.fine_vgs(PLAN):
            current = 1e-6 * math.exp(slope * vgs) * (1 + output * drain)
            rows.append([vgs, vgs, drain] + [current, -current / 2] * 3)
        write_dat(folder / f"gmid_{name}.dat", gmid_names(), rows)


def write_cap(folder, gate=1e-14, junction=2e-15, fixed=2e-15):
    """Each capacitance per 10 um, on a device of 10 um and one of 20 um, each with the same fixed fringe."""
    row = []
    for name in characterise.CAP_VECTORS:
        size = int(name[-1])
        if name[4] == "j":
            row.append(OMEGA * junction * size)
        else:
            row.append(-OMEGA * (gate * size + fixed))
    write_dat(folder / "cap.dat", characterise.CAP_VECTORS, [[characterise.FREQUENCY] + row])


def write_mim(folder, farad=6e-13):
    write_dat(folder / "mim.dat", ["im_mim"], [[characterise.FREQUENCY, -OMEGA * farad]])


def refusal(call):
    with pytest.raises(characterise.CharacteriseError) as caught:
        call()
    return str(caught.value)


def test_ron_reader_gives_ron_times_width(tmp_path):
    write_ron(tmp_path)
    tables = characterise.read_ron(tmp_path, PLAN)
    nmos, pmos = tables["nmos"], tables["pmos"]
    assert nmos["vbs"] == [0.0, -0.6] and pmos["vbs"] == [0.0, 0.6]
    assert nmos["ohm_um"][1][2] == pytest.approx(10 / (1e-3 * 1.05 * 0.4), rel=1e-5)
    assert pmos["ohm_um"][0][0] == pytest.approx(2 * 10 / 1e-3, rel=1e-5)


@pytest.mark.parametrize("damage, says", [
    ("missing", "no output ron_forward.dat"),
    ("empty", "is empty"),
    ("header", "not v(ron_g)"),
    ("short line", "line 3 has"),
    ("word", "is not numbers"),
    ("nan", "nan or inf"),
    ("point dropped", "points, not 6"),
    ("point twice", "appears twice"),
    ("off grid", "off the grid"),
    ("drain not at 10 mV", "was not run at VDS"),
    ("sense swapped", "is not positive"),
])
def test_ron_reader_refuses_garbled_output(tmp_path, damage, says):
    write_ron(tmp_path)
    path = tmp_path / "ron_forward.dat"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "header":
        path.write_text("\n".join([lines[0].replace("v(ron_g)", "v(ron_x)")] + lines[1:]))
    elif damage == "short line":
        path.write_text("\n".join(lines[:2] + [lines[2].rsplit(" ", 1)[0]] + lines[3:]))
    elif damage == "word":
        path.write_text("\n".join(lines[:2] + [lines[2].replace("e", "x", 1)] + lines[3:]))
    elif damage == "nan":
        words = lines[2].split()
        words[4] = "nan"
        path.write_text("\n".join(lines[:2] + [" ".join(words)] + lines[3:]))
    elif damage == "point dropped":
        path.write_text("\n".join(lines[:-1]))
    elif damage == "point twice":
        path.write_text("\n".join(lines[:-1] + [lines[-2]]))
    elif damage == "off grid":
        words = lines[2].split()
        words[1] = "1.3e-02"
        path.write_text("\n".join(lines[:2] + [" ".join(words)] + lines[3:]))
    elif damage == "drain not at 10 mV":
        write_dat(path, RON_NAMES, [row[:3] + [0.02] + row[4:] for row in ron_rows(1, lambda vgs, vbs: 1e-3)])
    elif damage == "sense swapped":
        write_ron(tmp_path, lambda vgs, vbs: -1e-3 if vgs > 0.04 else 1e-3)
    message = refusal(lambda: characterise.read_ron(tmp_path, PLAN))
    assert message.startswith("ron: ") and says in message


def test_gmid_reader_gives_slope_current_and_output_conductance(tmp_path):
    write_gmid(tmp_path)
    tables = characterise.read_gmid(tmp_path, PLAN, CORNER)
    nmos = tables["nmos"]
    assert nmos["l_um"] == [0.13, 0.26, 0.52] and nmos["vgs"] == list(PLAN.vgs)
    # a central difference over 5 mV is 25^2 0.005^2 / 6 = 0.26 % high on an exponential
    assert nmos["gm_id"][2][1] == pytest.approx(25.0, rel=3e-3)
    assert nmos["id_w"][0][2] == pytest.approx(1e-6 * math.exp(1.25) * 1.06 / 10, rel=1e-5)
    assert nmos["gds_w"][1][0] == pytest.approx(1e-6 * 0.1 / 10, rel=1e-4)
    assert tables["pmos"]["id_w"][0][2] == pytest.approx(nmos["id_w"][0][2] / 2, rel=1e-5)


@pytest.mark.parametrize("damage, says", [
    ("missing", "no output gmid_high.dat"),
    ("header", "holds"),
    ("truncated", "points, not"),
    ("vgs shifted", "where"),
    ("falling current", "gm of"),
    ("inf", "nan or inf"),
])
def test_gmid_reader_refuses_garbled_output(tmp_path, damage, says):
    write_gmid(tmp_path)
    path = tmp_path / "gmid_high.dat"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "header":
        path.write_text("\n".join([lines[0].replace("i(vgmid_p3)", "")] + lines[1:]))
    elif damage == "truncated":
        path.write_text("\n".join(lines[:5]))
    elif damage == "vgs shifted":
        words = lines[3].split()
        words[1] = "0.0123"
        path.write_text("\n".join(lines[:3] + [" ".join(words)] + lines[4:]))
    elif damage == "falling current":
        write_gmid(tmp_path, slope=-5.0)
    elif damage == "inf":
        words = lines[4].split()
        words[3] = "inf"
        path.write_text("\n".join(lines[:4] + [" ".join(words)] + lines[5:]))
    message = refusal(lambda: characterise.read_gmid(tmp_path, PLAN, CORNER))
    assert message.startswith("gmid: ") and says in message


def test_cap_and_mim_readers_give_farads_per_width_and_area(tmp_path):
    write_cap(tmp_path)
    write_mim(tmp_path)
    tables = characterise.read_cap(tmp_path, PLAN)
    assert list(tables["nmos"]) == CAP_KEYS
    assert tables["nmos"]["cgg_on_ff_per_um"] == pytest.approx(1.0, rel=1e-5)
    assert tables["pmos"]["cj_half_ff_per_um"] == pytest.approx(0.2, rel=1e-5)
    assert characterise.read_mim(tmp_path) == pytest.approx(600 / characterise.MIM_SIDE_UM ** 2, rel=1e-5)


@pytest.mark.parametrize("reader, damage, says", [
    ("cap", "missing", "no output cap.dat"),
    ("cap", "two rows", "rows, not 1"),
    ("cap", "gate sense swapped", "cgg_on_ff_per_um of the 10 um device"),
    ("cap", "body sense swapped", "cj0_ff_per_um of the 10 um device"),
    ("cap", "wide device smaller", "nmos cgg_on_ff_per_um of"),
    ("cap", "garbled", "is not numbers"),
    ("mim", "missing", "no output mim.dat"),
    ("mim", "sense swapped", "not positive"),
    ("mim", "header only", "holds no rows"),
])
def test_cap_and_mim_readers_refuse_garbled_output(tmp_path, reader, damage, says):
    write_cap(tmp_path)
    write_mim(tmp_path)
    path = tmp_path / f"{reader}.dat"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "two rows":
        path.write_text("\n".join(lines + lines[1:]))
    elif damage == "gate sense swapped":
        write_cap(tmp_path, gate=-1e-14)
    elif damage == "body sense swapped":
        write_cap(tmp_path, junction=-2e-15)
    elif damage == "wide device smaller":
        write_cap(tmp_path, gate=-1e-15, fixed=4e-15)
    elif damage == "garbled":
        path.write_text(lines[0] + "\n" + lines[1][:30] + "#" + lines[1][31:] + "\n")
    elif damage == "sense swapped":
        write_mim(tmp_path, farad=-6e-13)
    elif damage == "header only":
        path.write_text(lines[0] + "\n")
    read = {"cap": lambda: characterise.read_cap(tmp_path, PLAN), "mim": lambda: characterise.read_mim(tmp_path)}[reader]
    message = refusal(read)
    assert message.startswith(f"{reader}: ") and says in message


@pytest.mark.parametrize("log, status, says", [
    ("", 0, "models: ngspice printed nothing"),
    ("Circuit: x\ncharacterise: sweep ron\ncharacterise: sweep gmid\nError: singular matrix\n", 0, "gmid: ngspice: Error"),
    ("Error: unknown subckt: xmim mim 0 cap_nosuch w=20u l=20u\n    in line no. 61\n", 1, "mim: ngspice: Error"),
    ("Error on line 49 :\n  xcap_pon 0 cap_pon 0 0 sg13_lv_pmosx\n", 1, "cap: ngspice: Error on line 49"),
    ("Error: could not open models/cornerMOSlv.lib\n", 1, "models: ngspice"),
    ("characterise: sweep ron\ncharacterise: sweep gmid\n", 0, "gmid: ngspice stopped before the end"),
    ("characterise: sweep ron\ncharacterise: end\n", 139, "ron: ngspice stopped with status 139"),
])
def test_log_check_names_the_sweep(log, status, says):
    assert refusal(lambda: characterise.check_log(log, status)).startswith(says)


def test_log_check_passes_a_whole_run():
    characterise.check_log("characterise: sweep ron\nNote: Starting dynamic gmin stepping\ncharacterise: end\n", 0)


# the step around a broken ngspice

def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("script, says", [
    ("exit 0\n", "sg13g2 tt: models: ngspice printed nothing"),
    ("echo 'characterise: sweep ron'; echo 'characterise: sweep gmid'; echo 'Error: no convergence'\n",
     "sg13g2 tt: gmid: ngspice: Error: no convergence"),
    ("for sweep in ron gmid cap mim; do echo \"characterise: sweep $sweep\"; done; echo 'characterise: end'\n",
     "sg13g2 tt: ron: no output ron_forward.dat"),
])
def test_a_broken_run_fails_with_one_line_and_writes_no_table(tmp_path, monkeypatch, capsys, script, says):
    fake_ngspice(tmp_path, monkeypatch, script)
    out = tmp_path / "char"
    (out / "sg13g2").mkdir(parents=True)
    (out / "sg13g2" / "tt.json").write_text("{}\n")
    status = characterise.main([str(SPECS["sg13g2"]), "--corner", "tt", "--out", str(out)])
    printed = capsys.readouterr()
    assert status == 2
    assert printed.err == f"characterise: {says}\n"
    assert "sg13g2 tt: failed" in printed.out
    assert (out / "sg13g2" / "tt.json").read_text() == "{}\n"
    assert not list(out.rglob("*.tmp"))


def test_one_failed_corner_leaves_every_corner_unwritten(tmp_path, monkeypatch, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    fake_ngspice(tmp_path, monkeypatch, f'case "$PWD" in */ss_hot) exit 0;; esac\nexec {ngspice} "$@"\n')
    out = tmp_path / "char"
    status = characterise.main([str(SPECS["sg13g2"]), "--corner", "tt", "--corner", "ss_hot", "--jobs", "2",
                                "--out", str(out)])
    printed = capsys.readouterr()
    assert status == 2
    assert printed.err == "characterise: sg13g2 ss_hot: models: ngspice printed nothing\n"
    assert "sg13g2 tt: done (1 of 2)" in printed.out
    assert not list(out.rglob("*.json")) and not list(out.rglob("*.tmp"))


def test_a_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = characterise.main([str(SPECS["sg13g2"]), "--corner", "tt", "--out", str(tmp_path / "char")])
    assert status == 2
    assert capsys.readouterr().err == "characterise: sg13g2 tt: models: ngspice is not installed\n"


def test_an_unknown_kit_or_corner_is_refused(tmp_path, capsys):
    assert characterise.main([str(CASES / "spec" / "kit_unknown.toml"), "--out", str(tmp_path)]) == 2
    assert "chip.kit" in capsys.readouterr().err
    assert characterise.main([str(SPECS["sky130"]), "--corner", "nocorner", "--out", str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith("characterise: sky130: no corner nocorner in signoff/sky130.limits.toml")
    assert not list(tmp_path.rglob("*.json"))


# real runs

@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """tt and ss_hot of both kits, each in one ngspice run."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    out = tmp_path_factory.mktemp("char")
    found = {}
    for chip, path in SPECS.items():
        written = characterise.run(path, corners=["tt", "ss_hot"], jobs=2, out=out)
        assert [item.name for item in written] == ["tt.json", "ss_hot.json"]
        found[chip] = {item.stem: json.loads(item.read_text()) for item in written}
    return found


def setup(chip_name, corner_name="tt"):
    chip = spec.read(SPECS[chip_name])
    kit = kits.KITS[chip.kit]
    corner = next(corner for corner in characterise.corners(chip) if corner.name == corner_name)
    return chip, kit, corner


def simulate(folder, kit, corner, body):
    """A separate deck on the corner's models; returns its printed 'name = value' lines."""
    folder.mkdir(parents=True, exist_ok=True)
    header = "\n".join(characterise.model_lines(kit, corner))
    (folder / "check.sp").write_text(f"* second simulation\n{header}\n.temp {corner.temp}\n{body}\n.end\n")
    (folder / ".spiceinit").write_text(characterise.spice_init(kit))
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not characterise.ERROR.search(log), log[-2000:]
    values = dict(re.findall(r"(?m)^(\w+) += +(\S+)", log))
    return {name: float(value) for name, value in values.items()}


def instance(kit, role, name, nodes, width, length):
    """Written out in full, in fingers of the kit's drawn width as in the tables."""
    model = kit.model(kit.nmos if role == "nmos" else kit.pmos)
    finger = kit.finger_um
    fingers = round(width / finger)
    if kit.family == "ihp":
        return f"{name} {nodes} {model} w={width}u l={length}u ng={fingers}"
    drains, sources = fingers // 2, fingers // 2 + 1
    return (f"{name} {nodes} {model} w={width} l={length} nf={fingers} ad={drains * finger * 0.29:.6g} "
            f"as={sources * finger * 0.29:.6g} pd={2 * drains * (finger + 0.29):.6g} "
            f"ps={2 * sources * (finger + 0.29):.6g}")


def test_tables_have_the_agreed_shape(tables):
    for chip, corners in tables.items():
        _, kit, _ = setup(chip)
        for name, table in corners.items():
            assert list(table) == TABLE_KEYS
            assert (table["chip"], table["kit"], table["corner"]) == (chip, kit.name, name)
            assert "cornerMOSlv.lib mos_" in table["generated"] or "sky130.lib.spice section" in table["generated"]
            vdd = spec.read(SPECS[chip]).vdd
            for role in ("nmos", "pmos"):
                ron = table["ron"][role]
                assert ron["vgs"][0] == 0 and ron["vgs"][-1] >= 1.5 * vdd and ron["vgs"][-1] >= table["vdd"] + 0.5
                assert len(ron["vbs"]) == 7 and abs(ron["vbs"][-1]) == pytest.approx(vdd)
                assert all(value <= 0 for value in ron["vbs"]) if role == "nmos" else all(value >= 0 for value in ron["vbs"])
                assert [len(row) for row in ron["ohm_um"]] == [len(ron["vgs"])] * 7
                assert list(table["cap"][role]) == CAP_KEYS
                gmid = table["gmid"][role]
                assert gmid["l_um"] == pytest.approx([kit.min_length_um * factor for factor in (1, 2, 4)])
                for key in ("gm_id", "id_w", "gds_w"):
                    assert [len(row) for row in gmid[key]] == [len(gmid["vgs"])] * 3
            assert table["mim_ff_per_um2"] > 0


def test_tables_move_with_the_corner(tables):
    for chip, corners in tables.items():
        at = {}
        for name, table in corners.items():
            ron = table["ron"]["nmos"]
            at[name] = ron["ohm_um"][0][ron["vgs"].index(round(spec.read(SPECS[chip]).vdd, 3))]
        assert at["ss_hot"] > 1.1 * at["tt"], chip
        # both kits' worst passive corner is the one of the most capacitance
        assert corners["ss_hot"]["mim_ff_per_um2"] > 1.05 * corners["tt"]["mim_ff_per_um2"], chip


@pytest.mark.parametrize("chip", SPECS)
def test_ron_of_a_100um_device_matches_the_table(tables, tmp_path, chip):
    _, kit, corner = setup(chip)
    table = tables[chip]["tt"]["ron"]
    vdd = corner.vdd
    lmin = kit.min_length_um
    # The nmos source sits at VDD/2 over a grounded body and the pmos source at VDD below a body
    # VDD/3 higher, as in the switch, rather than at 0 as in the tables.
    source_n, body_p = vdd / 2, vdd + vdd / 3
    lines = [f"vsn sn 0 {source_n}", f"vgn gn 0 {source_n + vdd}",
             f"vdnf dnf 0 {source_n + 0.01}", f"vdnr dnr 0 {source_n - 0.01}",
             instance(kit, "nmos", "xnf", "dnf gn sn 0", 100, lmin), instance(kit, "nmos", "xnr", "dnr gn sn 0", 100, lmin),
             f"vsp sp 0 {vdd}", f"vbp bp 0 {body_p}", "vgp gp 0 0",
             f"vdpf dpf 0 {vdd - 0.01}", f"vdpr dpr 0 {vdd + 0.01}",
             instance(kit, "pmos", "xpf", "dpf gp sp bp", 100, lmin), instance(kit, "pmos", "xpr", "dpr gp sp bp", 100, lmin),
             ".control", "op",
             "let ron_n = 0.02 / (i(vdnr) - i(vdnf))", "let ron_p = 0.02 / (i(vdpf) - i(vdpr))",
             "print ron_n ron_p", ".endc"]
    printed = simulate(tmp_path, kit, corner, "\n".join(lines))
    column = table["nmos"]["vgs"].index(round(vdd, 3))
    expected_n = table["nmos"]["ohm_um"][table["nmos"]["vbs"].index(round(-vdd / 2, 6))][column] / 100
    expected_p = table["pmos"]["ohm_um"][table["pmos"]["vbs"].index(round(vdd / 3, 6))][column] / 100
    assert printed["ron_n"] == pytest.approx(expected_n, rel=0.03)
    assert printed["ron_p"] == pytest.approx(expected_p, rel=0.03)


@pytest.mark.parametrize("chip", SPECS)
def test_capacitance_matches_a_transient_charge(tables, tmp_path, chip):
    _, kit, corner = setup(chip)
    table = tables[chip]["tt"]
    vdd, lmin, side = corner.vdd, kit.min_length_um, 25
    ramps = {"qnon": (vdd - 0.05, vdd + 0.05), "qpon": (-vdd + 0.05, -vdd - 0.05), "qnoff": (-0.05, 0.05),
             "qnj": (0, vdd / 2), "qmim": (0, 0.1)}
    lines = [f"v{name} {name} 0 pwl(0 {low} 1n {low} 3n {high} 4n {high})" for name, (low, high) in ramps.items()]
    lines += [instance(kit, "nmos", "xnon", "0 qnon 0 0", 100, lmin), instance(kit, "pmos", "xpon", "0 qpon 0 0", 100, lmin),
              instance(kit, "nmos", "xnoff", "0 qnoff 0 0", 100, lmin),
              "vbody body 0 0", instance(kit, "nmos", "xnj", "qnj 0 0 body", 100, lmin),
              f"xmim qmim 0 {kit.mim} w={side}u l={side}u" if kit.family == "ihp" else f"xmim qmim 0 {kit.mim} w={side} l={side}",
              ".control", "tran 5p 4n"]
    lines += [f"meas tran {name} integ i(v{name}) from=0.5n to=3.5n" for name in ramps]
    lines += ["meas tran qbody integ i(vbody) from=0.5n to=3.5n", ".endc"]
    printed = simulate(tmp_path, kit, corner, "\n".join(lines))

    def farads(name):
        low, high = ramps[name]
        return -printed[name] / (high - low)

    assert farads("qnon") * 1e15 / 100 == pytest.approx(table["cap"]["nmos"]["cgg_on_ff_per_um"], rel=0.10)
    assert farads("qpon") * 1e15 / 100 == pytest.approx(table["cap"]["pmos"]["cgg_on_ff_per_um"], rel=0.10)
    assert farads("qnoff") * 1e15 / 100 == pytest.approx(table["cap"]["nmos"]["cgg_off_ff_per_um"], rel=0.10)
    # The drain-body charge over 0 to VDD/2 averages the capacitance between the two table points.
    junction = printed["qbody"] / (vdd / 2) * 1e15 / 100
    assert 0.97 * table["cap"]["nmos"]["cj_half_ff_per_um"] < junction < 1.03 * table["cap"]["nmos"]["cj0_ff_per_um"]
    assert farads("qmim") * 1e15 / side ** 2 == pytest.approx(table["mim_ff_per_um2"], rel=0.03)


@pytest.mark.parametrize("chip", SPECS)
def test_gm_and_gds_match_a_small_signal_run(tables, tmp_path, chip):
    _, kit, corner = setup(chip)
    table = tables[chip]["tt"]["gmid"]["nmos"]
    vdd, length = corner.vdd, table["l_um"][1]
    column = min(range(len(table["vgs"])), key=lambda index: abs(table["vgs"][index] - 0.6 * vdd))
    vgs = table["vgs"][column]
    width = characterise.FINGERS * kit.finger_um
    lines = [f"vg g 0 dc {vgs} ac 1", f"vgq gq 0 {vgs}", f"vd d 0 {vdd / 2}", f"vdq dq 0 dc {vdd / 2} ac 1",
             instance(kit, "nmos", "xgm", "d g 0 0", width, length),
             instance(kit, "nmos", "xgds", "dq gq 0 0", width, length),
             ".control", "op", "let id = -i(vd)", "print id", f"ac lin 1 {characterise.FREQUENCY} {characterise.FREQUENCY}",
             "let gm = -real(i(vd))", "let gds = -real(i(vdq))", "print gm gds", ".endc"]
    printed = simulate(tmp_path, kit, corner, "\n".join(lines))
    current = printed["id"]
    assert current / width == pytest.approx(table["id_w"][1][column], rel=0.01)
    assert printed["gm"] / current == pytest.approx(table["gm_id"][1][column], rel=0.03)
    assert printed["gds"] / width == pytest.approx(table["gds_w"][1][column], rel=0.03)


@pytest.mark.parametrize("chip", SPECS)
def test_model_header_is_the_one_signoff_loads(tmp_path, chip):
    assert shutil.which("signoff"), "signoff is not installed"
    (tmp_path / "probe.spice").write_text(".subckt probe A B\nr1 A B 1k\n.ends probe\n")
    (tmp_path / "probe.sp").write_text("probe of the model header\nvd d 0 {vdd}\nx1 d 0 probe\n"
                                       ".control\nop\nlet probe = v(d)\nprint probe\n.endc\n.end\n")
    (tmp_path / "probe.toml").write_text(
        f'include = "{ROOT / "signoff" / f"{chip}.limits.toml"}"\nname = "probe"\n'
        f'[library]\ncells = ["probe"]\nschematic = "{tmp_path}/{{cell}}.spice"\n'
        '[[cell]]\nname = "probe"\nports = "A B"\n'
        '[[bench]]\nname = "probe"\ndeck = "probe.sp"\nminutes = 2\n')
    done = subprocess.run(["signoff", "sim", "probe.toml", "probe", "--schematic", "--corner", "tt,ss_hot,ff_cold",
                           "--out", str(tmp_path / "out")], cwd=tmp_path, capture_output=True, text=True)
    chip_spec, kit, _ = setup(chip)
    for corner in characterise.corners(chip_spec):
        deck = tmp_path / "out" / "spec" / "probe" / corner.name / "run.sp"
        assert deck.is_file(), done.stdout + done.stderr
        loaded = [line for line in deck.read_text().splitlines() if line.startswith((".lib", ".include", ".param"))]
        ours = characterise.model_lines(kit, corner)
        if kit.family == "sky130":
            assert loaded[:len(ours)] == ours
        else:
            assert set(ours) <= set(loaded)
    init = next((tmp_path / "out").rglob(".spiceinit")).read_text().splitlines()
    kept = [line for line in init if line.startswith(("osdi", "set ngbehavior", "set num_threads"))]
    assert set(kept) <= set(characterise.spice_init(kit).splitlines())


def test_the_committed_excerpt_matches_a_fresh_run(tables):
    for chip, corners in tables.items():
        for name, fresh in corners.items():
            excerpt = json.loads((CASES / "char" / chip / f"{name}.json").read_text())
            assert list(excerpt)[0] == "excerpt" and "build/char" in excerpt["excerpt"]
            assert list(excerpt)[1:] == TABLE_KEYS
            assert excerpt["mim_ff_per_um2"] == pytest.approx(fresh["mim_ff_per_um2"], rel=1e-4)
            for role in ("nmos", "pmos"):
                assert excerpt["cap"][role] == pytest.approx(fresh["cap"][role], rel=1e-4)
                ron = excerpt["ron"][role]
                assert ron["vbs"] == fresh["ron"][role]["vbs"] and len(ron["vgs"]) >= 5
                for column, vgs in enumerate(ron["vgs"]):
                    at = fresh["ron"][role]["vgs"].index(vgs)
                    assert [row[column] for row in ron["ohm_um"]] == pytest.approx(
                        [row[at] for row in fresh["ron"][role]["ohm_um"]], rel=1e-4)
                    for key in ("gm_id", "id_w", "gds_w"):
                        assert [row[column] for row in excerpt["gmid"][role][key]] == pytest.approx(
                            [row[at] for row in fresh["gmid"][role][key]], rel=1e-4)


def test_command_line_prints_progress_and_writes_the_corner(tmp_path):
    done = subprocess.run([sys.executable, "-m", "anapathsizer.characterise", str(SPECS["sg13g2"]), "--corner", "ff_cold",
                           "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^characterise: sg13g2 ff_cold: done \(1 of 1\), \d+\.\d s$", done.stdout)
    table = json.loads((tmp_path / "sg13g2" / "ff_cold.json").read_text())
    assert (table["vdd"], table["temp"]) == (1.26, -40)
    deck = (tmp_path / "sg13g2" / "ff_cold" / "run.sp").read_text()
    assert deck.count("cornerMOSlv.lib") == 1 and deck.count("cornerCAP.lib cap_bcs") == 1
    assert ".option klu" in deck and deck.count("\ndc ") == 5 and deck.count("\nac ") == 2
    assert "set num_threads=1" in (tmp_path / "sg13g2" / "ff_cold" / ".spiceinit").read_text()


def test_speed_comparison_runs_points_one_load_each(tmp_path, capsys):
    once, each = characterise.compare(SPECS["sg13g2"], samples=2, out=tmp_path)
    assert 0 < once < each
    assert re.search(r"one load per corner: [\d.]+ s, one load per point: [\d.]+ s \(sampled 2 of \d+ points, scaled\), "
                     r"ratio \d+", capsys.readouterr().out)
    assert len(list((tmp_path / "sg13g2" / "compare").glob("point*/run.log"))) == 2
