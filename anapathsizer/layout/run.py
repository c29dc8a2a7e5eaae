"""Runs the layout generators in KLayout, one process per cell of the record, each from its kit's generators."""

import os
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from .. import kits

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
TIMEOUT = 600


class LayoutError(RuntimeError):
    pass


def generator(kit, cell):
    """The kit's generator of a cell; a cell that the kit has none of stops the build."""
    known = kits.KITS.get(kit)
    if known is None or not known.layout:
        raise LayoutError(f"the kit {kit} has no layout generators")
    path = HERE / known.layout / f"{cell}.py"
    if not path.is_file():
        raise LayoutError(f"{kit} has no generator of {cell} (anapathsizer/layout/{known.layout}/{cell}.py), "
                          f"so the record's {cell} cannot be drawn")
    return path


def targets(chip, cell):
    return Path("build") / "gds" / chip / f"{cell}.gds", Path("views") / chip / f"{cell}.lef"


def environment(kit):
    """KLayout finds the kit's PCell libraries through KLAYOUT_PATH."""
    env = dict(os.environ)
    pdk_root = env.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set, so the kit's KLayout libraries cannot be found")
    libraries = Path(pdk_root) / kit / "libs.tech" / "klayout"
    if libraries.is_dir():
        env["KLAYOUT_PATH"] = str(libraries)
    return env


def build(record, record_path, say, views=("gds", "lef")):
    """Draw every cell of the record and write the views asked for; returns the files written.

    A generator always writes both GDS and LEF, so a view not asked for goes to the temporary folder.
    """
    klayout = shutil.which("klayout")
    written = []
    scripts = {cell: generator(record.kit, cell) for cell in record.cells}
    for cell, script in scripts.items():
        if klayout is None:
            raise LayoutError(f"{record.chip}: klayout is not on PATH, so {cell} cannot be drawn")
        started = time.time()
        # The kit's PCell library writes its preprocessed modules to fixed names in the temporary folder and
        # deletes them after import, so two KLayout processes that start together (signoff builds its layout
        # faults side by side) take each other's files. Each process gets a temporary folder of its own.
        with tempfile.TemporaryDirectory(prefix="klayout-") as scratch:
            wanted = dict(zip(("gds", "lef"), targets(record.chip, cell)))
            paths = {view: target if view in views else Path(scratch) / target.name for view, target in wanted.items()}
            command = [klayout, "-zz", "-r", str(script), "-rd", f"record={Path(record_path).resolve()}",
                       "-rd", f"gds={paths['gds']}", "-rd", f"lef={paths['lef']}"]
            try:
                result = subprocess.run(command, cwd=ROOT, env=environment(record.kit) | {"TMPDIR": scratch},
                                        capture_output=True, text=True, timeout=TIMEOUT)
            except subprocess.TimeoutExpired:
                raise LayoutError(f"{record.chip}: the {cell} generator ran over {TIMEOUT} s") from None
            if result.returncode != 0:
                output = (result.stdout + result.stderr).strip().splitlines()
                reason = next((line.strip() for line in output if line.startswith("ERROR")), output[-1] if output else "")
                raise LayoutError(f"{record.chip}: the {cell} generator exited with {result.returncode}: {reason}")
            for view, target in paths.items():
                path = ROOT / target
                if not path.is_file() or path.stat().st_mtime < started - 1:
                    raise LayoutError(f"{record.chip}: the {cell} generator exited cleanly but did not write its {view}")
                if view in views:
                    say(f"{record.chip}: wrote {target}")
                    written.append(path)
    return written
