"""The stress bench as a signoff command: its save list, its run deck and its refusals."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer.measure import stress  # noqa: E402

HEADER = """* tt
.lib cornerMOSlv.lib mos_tt
.option seed=1 klu
.temp 27
.param vdd=1.05
"""

# XM2's drain sits 0.25 V above DRIVE, so its VDS peaks at the corner's vdd plus 0.25 V.
CELLS = """* synthetic cell, one nested level and a resistor-only net
.subckt pair DRN GATE SRC
XM1 DRN GATE SRC 0 sg13_lv_nmos w=1u l=0.13u ng=1
VINNER Inner DRN DC 0.25
XM2 Inner GATE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
x1 GATE SRC leaf
.ends pair
.subckt leaf A B
RLOAD A Far 10k
RBACK Far B 10k
XN B A B 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends leaf
"""

BENCH = """stress bench on a synthetic pair
.include parts/drive.spice
.param vdd=1.2 tpeak=2n
Vgate gate 0 PULSE(0 1.0 0.5n 20p 20p 2n 4n)
Vsrc src 0 DC 0.1
xdut drive gate src pair

.control
set filetype=binary
tran 5p 4n
write stress.raw
.endc
.end
"""

DRIVE = """* drive of the pair, with its timing from one folder further down
.include timing/edges.spice
Vdrive drive 0 PWL(0 0.3 1n 0.3 {tpeak} {vdd} 3n 0.3 4n 0.3)
"""

EDGES = """.param tedge=20p
"""


def write_case(folder):
    (folder / "parts" / "timing").mkdir(parents=True)
    (folder / "parts" / "drive.spice").write_text(DRIVE)
    (folder / "parts" / "timing" / "edges.spice").write_text(EDGES)
    (folder / "bench.sp").write_text(BENCH)
    run = folder / "run"
    run.mkdir()
    (run / "header.spice").write_text(HEADER)
    (run / "cells.spice").write_text(CELLS)
    return folder / "bench.sp", run


def run_command(bench, run, path=None, more=()):
    """Runs the command as signoff would, returning its exit status and output."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "SPICE_USERINIT"))}
    environment |= {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
                    "SIGNOFF_NETLIST": str(run / "cells.spice"), "PDK": "ihp-sg13g2"}
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    benches = [word for deck in (bench, *more) for word in ("--bench", str(deck))]
    result = subprocess.run([sys.executable, "-m", "anapathsizer.measure.stress", *benches],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


def refused(bench, run, path=None):
    status, output, errors = run_command(bench, run, path)
    assert status != 0
    assert " = " not in output
    assert len(errors.splitlines()) == 1, errors
    return errors


# save list

def test_save_list_holds_every_mos_terminal_net_and_nothing_else(tmp_path):
    bench, run = write_case(tmp_path)
    nets = stress.saved_nets(bench, run / "cells.spice")
    assert nets == ["drive", "gate", "src", "xdut.inner"]


# run deck

def test_run_deck_includes_header_and_netlist_and_reads_includes(tmp_path):
    bench, run = write_case(tmp_path)
    nets = stress.saved_nets(bench, run / "cells.spice")
    lines = stress.run_deck(bench, run / "header.spice", run / "cells.spice", nets).splitlines()

    assert lines[0] == "stress bench on a synthetic pair"
    assert lines[1:3] == [f'.include "{run / "header.spice"}"', f'.include "{run / "cells.spice"}"']
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert ".param tedge=20p" in lines
    assert "Vdrive drive 0 PWL(0 0.3 1n 0.3 {tpeak} {vdd} 3n 0.3 4n 0.3)" in lines
    assert [line for line in lines if line.lower().startswith(".inc")] == lines[1:3]

    # The header's vdd wins, and the bench keeps the rest of its line.
    assert ".param tpeak=2n" in lines
    assert not [line for line in lines if "vdd=" in line]

    control = lines.index(".control")
    assert lines[control + 1] == "save drive gate src xdut.inner"
    assert lines[control + 2] == "set filetype=binary"


def test_run_deck_splits_a_long_save_list(tmp_path):
    bench, run = write_case(tmp_path)
    nets = [f"xdut.n{index}" for index in range(20)]
    lines = stress.run_deck(bench, run / "header.spice", run / "cells.spice", nets).splitlines()
    saves = [line.split()[1:] for line in lines if line.startswith("save ")]
    assert [net for line in saves for net in line] == nets
    assert max(len(line) for line in saves) == stress.SAVES_PER_LINE


# refusals

def test_refuses_a_missing_netlist(tmp_path):
    bench, run = write_case(tmp_path)
    (run / "cells.spice").unlink()
    assert "cells.spice" in refused(bench, run)


def test_refuses_a_bench_without_the_instance(tmp_path):
    bench, run = write_case(tmp_path)
    bench.write_text(BENCH.replace("xdut drive", "xother drive"))
    assert "xdut" in refused(bench, run)


def test_refuses_a_bench_without_a_control_block(tmp_path):
    bench, run = write_case(tmp_path)
    bench.write_text(BENCH.split(".control")[0] + ".end\n")
    assert ".control" in refused(bench, run)


@pytest.mark.parametrize("printed, status, reason", [
    ("Error on line 7 : unknown subckt: xdut drive gate src pair", 0, "unknown subckt"),
    ("tran simulation(s) aborted", 0, "aborted"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09", 0, "Timestep too small"),
    ("", 1, "status 1"),
    ("", 0, "no stress.raw"),
])
def test_refuses_a_failed_ngspice_run(tmp_path, printed, status, reason):
    bench, run = write_case(tmp_path)
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\necho 'Circuit: stress'\necho '{printed}'\nexit {status}\n")
    fake.chmod(0o755)
    message = refused(bench, run, tools)
    assert reason in message and "bench.log" in message


def test_refuses_a_stale_raw_file(tmp_path):
    bench, run = write_case(tmp_path)
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\nexit 0\n")
    (tools / "ngspice").chmod(0o755)
    (run / "stress.raw").write_bytes(b"left from an earlier run")
    assert "no stress.raw" in refused(bench, run, tools)


# ngspice run

def kit_case(folder):
    """The case with the kit's .spiceinit in its run folder, for runs of ngspice itself."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    bench, run = write_case(folder)
    spiceinit = (Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (run / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")
    return bench, run


def test_on_an_ngspice_run_with_the_kit_models(tmp_path):
    bench, run = kit_case(tmp_path)

    status, output, errors = run_command(bench, run)
    assert status == 0, errors + (run / "bench.log").read_text()
    figure, note, device, own = output.splitlines()
    assert figure.startswith("max_v = ") and float(figure.split(" = ")[1]) == pytest.approx(1.30, abs=1e-3)
    assert note == "bench: worst pair: XM2 vds 1.300 V at 2.000 ns"
    assert device == "bench: worst device: XM2 d=xdut.inner g=gate s=0"
    assert own == figure.replace("max_v", "bench_max_v")

    raw = (run / "bench.raw").read_bytes()
    header = raw[:raw.index(b"Binary:\n")].decode()
    assert "No. Variables: 5" in header
    assert "#" not in header


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_the_worst_of_two_benches_in_either_order(tmp_path, order):
    bench, run = kit_case(tmp_path)
    # the same pair with DRIVE peaking at 1.05 V (XM2's VDS 1.30 V) and at 0.85 V (1.10 V)
    decks = {"high": bench, "low": tmp_path / "low.sp"}
    decks["low"].write_text(BENCH.replace("{vdd}", "0.85").replace("parts/drive.spice", "parts/low.spice"))
    (tmp_path / "parts" / "low.spice").write_text(DRIVE.replace("{vdd}", "0.85"))
    first, second = (decks[name] for name in order)

    status, output, errors = run_command(first, run, more=(second,))
    assert status == 0, errors
    lines = output.splitlines()
    assert lines[0] == "max_v = 1.300000"
    assert lines[1].startswith("bench: worst pair: XM2 vds 1.300 V")
    assert sorted(lines[3:]) == ["bench_max_v = 1.300000", "low_max_v = 1.100000"]


def test_refuses_two_benches_of_one_name(tmp_path):
    bench, run = write_case(tmp_path)
    (tmp_path / "other").mkdir()
    shutil.copy(bench, tmp_path / "other" / "bench.sp")
    status, output, errors = run_command(bench, run, more=(tmp_path / "other" / "bench.sp",))
    assert status != 0 and " = " not in output
    assert "two benches share a name" in errors


@pytest.mark.parametrize("arguments", [["--bench"], ["--bench", "a.sp", "--bench"], ["--bench", "a.sp", "x", "y"]])
def test_refuses_a_garbled_command_line(arguments):
    result = subprocess.run([sys.executable, "-m", "anapathsizer.measure.stress", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and " = " not in result.stdout
    assert "usage" in result.stderr
