"""The command line: each missing record, configuration or run is one line and exit status 2, help names every step."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COPIED = ("anapathsizer", "sizing", "cells", "benches", "specs", "signoff", "views", "doc")
STEPS = ("size", "build", "check", "check-layout", "datasheet")


@pytest.fixture()
def tree(tmp_path):
    for folder in COPIED:
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def run(tree, *arguments):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "anapathsizer", *arguments], cwd=tree, env=environment,
                          capture_output=True, text=True, timeout=120)


def one_line(result, *words):
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0], lines[0]
    assert "Errno" not in lines[0] and "Traceback" not in result.stderr


def spec_named(tree, name):
    path = tree / "specs" / f"{name}.toml"
    path.write_text((tree / "specs" / "sg13g2.toml").read_text().replace('name = "sg13g2"', f'name = "{name}"'))
    return f"specs/{name}.toml"


@pytest.mark.parametrize("step", ["build", "check-layout"])
def test_a_chip_without_a_record_is_refused(tree, step):
    (tree / "sizing" / "sky130.json").unlink(missing_ok=True)
    one_line(run(tree, step, "specs/sky130.toml"), "sky130: no sizing record yet", "anapathsizer size")


def test_a_new_chip_name_has_no_sizing_record(tree):
    one_line(run(tree, "build", spec_named(tree, "mychip")), "mychip: no sizing record yet", "anapathsizer size")


def test_datasheet_without_a_signoff_run(tree):
    one_line(run(tree, "datasheet", "specs/sg13g2.toml"), "no signoff run in build/signoff/sg13g2", "make signoff")


def test_datasheet_without_a_configuration(tree):
    one_line(run(tree, "datasheet", spec_named(tree, "mychip")), "mychip: no signoff configuration yet")


def test_datasheet_with_a_garbled_run(tree):
    report = tree / "build" / "signoff" / "sg13g2" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text("{verdict")
    one_line(run(tree, "datasheet", "specs/sg13g2.toml"), "report.json", "not JSON")


def test_help_gives_every_step_a_line():
    result = run(ROOT, "--help")
    assert result.returncode == 0
    words = " ".join(result.stdout.split())
    sys.path.insert(0, str(ROOT))
    from anapathsizer import cli
    for step in STEPS:
        # argparse puts a long step name's words on the next line
        assert f" {step} {' '.join(cli.STEPS[step].split()[:4])}" in words, words


@pytest.mark.parametrize("step", STEPS)
def test_step_help_says_what_spec_is(step):
    result = run(ROOT, step, "--help")
    assert result.returncode == 0
    assert "spec file" in result.stdout


def test_version():
    result = run(ROOT, "--version")
    assert result.returncode == 0
    assert result.stdout.startswith("anapathsizer 0.")


def test_build_of_the_netlist_alone(tree):
    (tree / "cells" / "sg13g2" / "bootsw.spice").unlink()
    lef = tree / "views" / "sg13g2" / "bootsw.lef"
    before = lef.stat().st_mtime_ns
    result = run(tree, "build", "specs/sg13g2.toml", "--view", "netlist")
    assert result.returncode == 0, result.stderr
    assert (tree / "cells" / "sg13g2" / "bootsw.spice").read_text() == (ROOT / "cells" / "sg13g2" / "bootsw.spice").read_text()
    assert lef.stat().st_mtime_ns == before
    assert not (tree / "build" / "gds").exists()
