"""Per-corner device tables of the kit (on-resistance, capacitance, gm/ID, MIM), one ngspice run a corner."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import kits, spec

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "char"

FINGERS = 2                 # of the kit's drawn finger width, so that the tables hold the models' bin of M0
RON_VDS = 0.01
VGS_STEP = 0.025
FINE_STEP = 0.005
VBS_STEPS = 6
GDS_STEP = 0.01
LENGTH_FACTORS = (1, 2, 4)
FREQUENCY = 1e6
MIM_SIDE_UM = 20.0

# Every terminal sits on a source, so the default tolerances already give the currents to four digits.
# A reltol of 1e-6 sent SG13G2 through failed gmin stepping and took 250 s a corner.
OPTIONS = ".option klu seed=1 reltol=1e-5 abstol=1e-14"

# The SKY130 kit writes drain and source areas from W, nf and a diffusion length of 0.29 um (its
# schematic symbols do so), because its models give no junction at ad = as = 0. SG13G2 works them out itself.
SKY130_DIFFUSION_UM = 0.29


class CharacteriseError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclasses.dataclass(frozen=True)
class Plan:
    vgs: tuple
    vbs: tuple
    lengths: tuple
    width: float


def say(text):
    print(f"characterise: {text}", flush=True)


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def grid(start, stop, step):
    count = round((stop - start) / step)
    return tuple(round(start + index * step, 9) for index in range(count + 1))


# corners

def limits_path(chip):
    return ROOT / "signoff" / f"{chip.name}.limits.toml"


def corners(chip):
    path = limits_path(chip)
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"{chip.name}: the corners can't be read from {path.relative_to(ROOT)} ({error})") from None
    found = []
    for entry in entries:
        try:
            temp = entry["temp"]
            if isinstance(temp, bool) or not isinstance(temp, (int, float)):
                raise TypeError
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), temp,
                                entry.get("res", "typ"), entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{chip.name}: a corner of {path.relative_to(ROOT)} lacks name, process, vdd or temp") from None
    if not found:
        raise CharacteriseError(f"{chip.name}: {path.relative_to(ROOT)} holds no [[corner]]")
    return found


# models, as signoff loads them for the same corner

def model_lines(kit, corner):
    root = os.environ.get("PDK_ROOT", "")
    if kit.family == "ihp":
        folder = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
        return [f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
                f".lib {folder}/cornerCAP.lib cap_{corner.cap}",
                f".lib {folder}/cornerRES.lib res_{corner.res}"]
    if kit.family == "sky130":
        library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
        text = "\n".join(section(library, corner.process))
        # The kit pairs its passive corners with typical devices only, so signoff swaps them in by name.
        if corner.res != "typ":
            text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
            text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
        return text.split("\n")
    raise CharacteriseError(f"{kit.name}: no model header for the kit family {kit.family}")


def section(path, name):
    try:
        found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    except OSError as error:
        raise CharacteriseError(f"{path}: can't be read ({error.strerror})") from None
    if not found:
        raise CharacteriseError(f"{path}: no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def spice_init(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    if kit.family == "sky130":
        lines.append("set ngbehavior=hsa")
    if kit.family == "ihp":
        folder = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/osdi")
        lines += [f"osdi {path}" for path in sorted(folder.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


# deck

def plan(chip, kit, found):
    top = max(max(corner.vdd for corner in found) + 0.5, 1.5 * chip.vdd)
    top = math.ceil(top / VGS_STEP - 1e-6) * VGS_STEP
    vbs_step = chip.vdd / VBS_STEPS
    return Plan(vgs=grid(0, top, VGS_STEP), vbs=tuple(0.0 - value for value in grid(0, chip.vdd, vbs_step)),
                lengths=tuple(round(factor * kit.min_length_um, 6) for factor in LENGTH_FACTORS),
                width=FINGERS * kit.finger_um)


def device(kit, role, name, nodes, width, length, fingers=FINGERS):
    model = kit.model(kit.nmos if role == "nmos" else kit.pmos)
    if kit.family == "ihp":
        return f"{name} {nodes} {model} w={width:g}u l={length:g}u ng={fingers}"
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"{name} {nodes} {model} w={width:g} l={length:g} nf={fingers} "
            f"ad={drains * finger * SKY130_DIFFUSION_UM:g} as={sources * finger * SKY130_DIFFUSION_UM:g} "
            f"pd={2 * drains * (finger + SKY130_DIFFUSION_UM):g} ps={2 * sources * (finger + SKY130_DIFFUSION_UM):g}")


def mim(kit, name, nodes):
    if kit.family == "ihp":
        return f"{name} {nodes} {kit.mim} w={MIM_SIDE_UM:g}u l={MIM_SIDE_UM:g}u"
    return f"{name} {nodes} {kit.mim} w={MIM_SIDE_UM:g} l={MIM_SIDE_UM:g}"


def fine_vgs(plan):
    return grid(plan.vgs[0] - FINE_STEP, plan.vgs[-1] + FINE_STEP, FINE_STEP)


def gds_drains(corner):
    middle = corner.vdd / 2
    return {"low": middle - GDS_STEP, "mid": middle, "high": middle + GDS_STEP}


def netlist(chip, kit, corner, plan):
    lmin, w = kit.min_length_um, plan.width
    lines = [f"* characterise {chip.name} at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"res {corner.res}, cap {corner.cap}",
             *model_lines(kit, corner), OPTIONS, f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""]

    # on-resistance, pmos mirrored about its source
    lines += ["* on-resistance",
              "vron_g ron_g 0 0", "vron_b ron_b 0 0",
              f"vron_nd ron_nd 0 {RON_VDS:g}",
              device(kit, "nmos", "xron_n", "ron_nd ron_g 0 ron_b", w, lmin),
              "eron_pg ron_pg 0 ron_g 0 -1", "eron_pb ron_pb 0 ron_b 0 -1",
              f"vron_pd ron_pd 0 {-RON_VDS:g}",
              device(kit, "pmos", "xron_p", "ron_pd ron_pg 0 ron_pb", w, lmin), ""]

    # gm/ID at three lengths
    lines += ["* gm/ID", "vgmid_g gmid_g 0 0", f"vgmid_d gmid_d 0 {corner.vdd / 2:g}",
              "egmid_pg gmid_pg 0 gmid_g 0 -1", "egmid_pd gmid_pd 0 gmid_d 0 -1"]
    # Currents are read at the source, because the drain's junction leakage and gmin outweigh the channel
    # of a long device at ff_cold and VGS = 0.
    for index, length in enumerate(plan.lengths, 1):
        lines += [device(kit, "nmos", f"xgmid_n{index}", f"gmid_d gmid_g gmid_n{index} 0", w, length),
                  f"vgmid_n{index} gmid_n{index} 0 0",
                  device(kit, "pmos", f"xgmid_p{index}", f"gmid_pd gmid_pg gmid_p{index} 0", w, length),
                  f"vgmid_p{index} gmid_p{index} 0 0"]
    lines.append("")

    # Gate and junction capacitance, each device on its own sources. Every point is taken on W and on 2W at the
    # same finger width and the difference is kept, because SG13G2 adds a fixed outer fringe to each device
    # (2 fF at 5 um fingers), which would add 12 to 22 % to the Cgg per um of a 10 um device.
    lines.append("* capacitance")
    for role, sign in (("nmos", 1), ("pmos", -1)):
        r = role[0]
        for size in (1, 2):
            width, fingers = size * w, size * FINGERS
            for name, gate in (("on", sign * corner.vdd), ("off", 0)):
                node = f"cap_{r}{name}_{size}"
                lines += [f"v{node} {node} 0 dc {gate:g} ac 1",
                          device(kit, role, f"x{node}", f"0 {node} 0 0", width, lmin, fingers)]
            for name, drain in (("j0", 0), ("jhalf", sign * corner.vdd / 2)):
                node = f"cap_{r}{name}_{size}"
                lines += [f"v{node} {node} 0 dc {drain:g} ac 1", f"v{node}b {node}b 0 0",
                          device(kit, role, f"x{node}", f"{node} 0 0 {node}b", width, lmin, fingers)]
    lines.append("")

    lines += ["* MIM", "vmim mim 0 dc 0 ac 1", mim(kit, "xmim", "mim 0"), ""]
    return "\n".join(lines)


# Each vector against the source whose current it takes. The vectors are named apart from the nodes,
# because a let on a node's name in an AC plot reads the node.
CAP_SOURCES = {f"im_{r}{name}_{size}": f"vcap_{r}{name}_{size}" + ("b" if name.startswith("j") else "")
               for r in "np" for name in ("on", "off", "j0", "jhalf") for size in (1, 2)}
CAP_VECTORS = tuple(CAP_SOURCES)


def control(corner, plan):
    fine = fine_vgs(plan)
    vbs_step = plan.vbs[1] - plan.vbs[0]
    gmid_vectors = " ".join(f"i(vgmid_n{index}) i(vgmid_p{index})" for index in range(1, len(plan.lengths) + 1))
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "echo characterise: sweep ron"]
    for name, sign in (("forward", 1), ("reverse", -1)):
        lines += [f"alter vron_nd dc = {sign * RON_VDS:g}", f"alter vron_pd dc = {-sign * RON_VDS:g}",
                  f"dc vron_g {plan.vgs[0]:g} {plan.vgs[-1]:g} {VGS_STEP:g} vron_b {plan.vbs[0]:g} {plan.vbs[-1]:g} {vbs_step:.9g}",
                  f"wrdata ron_{name}.dat v(ron_g) v(ron_b) v(ron_nd) i(vron_nd) i(vron_pd)"]
    lines.append("echo characterise: sweep gmid")
    for name, drain in gds_drains(corner).items():
        lines += [f"alter vgmid_d dc = {drain:.9g}",
                  f"dc vgmid_g {fine[0]:g} {fine[-1]:g} {FINE_STEP:g}",
                  f"wrdata gmid_{name}.dat v(gmid_g) v(gmid_d) {gmid_vectors}"]
    lines += ["echo characterise: sweep cap",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              *[f"let {vector} = imag(i({source}))" for vector, source in CAP_SOURCES.items()],
              "wrdata cap.dat " + " ".join(CAP_VECTORS),
              "echo characterise: sweep mim",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let im_mim = imag(i(vmim))",
              "wrdata mim.dat im_mim",
              "echo characterise: end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(chip, kit, corner, plan):
    return netlist(chip, kit, corner, plan) + "\n" + control(corner, plan)


# ngspice

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such command|unable to open|could not find|"
                   r"unknown (subckt|model|device)|singular matrix|timestep too small|too (few|many) parameters|"
                   r"undefined parameter|is not a valid", re.I)
MARKER = re.compile(r"^characterise: (sweep (\w+)|end)\s*$")


def ngspice(folder, text, kit):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice_init(kit))
    program = shutil.which("ngspice")
    if not program:
        raise CharacteriseError("models: ngspice is not installed")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    started = time.monotonic()
    done = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True, errors="replace")
    seconds = time.monotonic() - started
    (folder / "run.log").write_text(done.stdout)
    return done.stdout, done.returncode, seconds


# An error from the netlist names an instance or a node, and their names start with the sweep's own.
SWEEP_NAMES = {"mim": r"\b[xv]?mim\b", "ron": r"\b[xve]?ron_", "gmid": r"\b[xve]?gmid_", "cap": r"\b[xv]?cap_[np]"}


def sweep_of(line):
    return next((sweep for sweep, pattern in SWEEP_NAMES.items() if re.search(pattern, line, re.I)), "models")


def check_log(text, status):
    """Refuses a log that can't be trusted, naming the sweep that was running."""
    if not text.strip():
        raise CharacteriseError("models: ngspice printed nothing")
    current, ended = None, False
    lines = text.splitlines()
    for number, line in enumerate(lines):
        marker = MARKER.match(line.strip())
        if marker:
            current, ended = marker[2] or current, marker[1] == "end"
            continue
        if ERROR.search(line):
            # ngspice may give the offending card on the lines after the message
            context = " ".join(lines[number:number + 3])
            raise CharacteriseError(f"{current or sweep_of(context)}: ngspice: {line.strip()[:160]}")
    if status != 0:
        raise CharacteriseError(f"{current or 'models'}: ngspice stopped with status {status}")
    if not ended:
        raise CharacteriseError(f"{current or 'models'}: ngspice stopped before the end of the control block")


# readers

def read_columns(path, names, sweep):
    """The columns of a wrdata file whose first line names exactly these vectors after the scale."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise CharacteriseError(f"{sweep}: no output {Path(path).name}") from None
    if not lines:
        raise CharacteriseError(f"{sweep}: {Path(path).name} is empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise CharacteriseError(f"{sweep}: {Path(path).name} holds {' '.join(header[1:]) or 'no vectors'}, "
                                f"not {' '.join(names)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise CharacteriseError(f"{sweep}: {Path(path).name} line {number} has {len(words)} numbers, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError(f"{sweep}: {Path(path).name} line {number} is not numbers") from None
        if not all(map(math.isfinite, values)):
            raise CharacteriseError(f"{sweep}: {Path(path).name} line {number} holds nan or inf")
        for column, value in zip(columns, values):
            column.append(value)
    if not columns[0]:
        raise CharacteriseError(f"{sweep}: {Path(path).name} holds no rows")
    return dict(zip(names, columns[1:]))


def index_on(value, start, step, count, sweep, what):
    index = round((value - start) / step)
    if not 0 <= index < count or abs(start + index * step - value) > 1e-6:
        raise CharacteriseError(f"{sweep}: {what} = {value:g} is off the grid")
    return index


def positive(value, sweep, what):
    if not (math.isfinite(value) and value > 0):
        raise CharacteriseError(f"{sweep}: {what} of {value:g} is not positive")
    return value


def read_ron(folder, plan):
    """Ron x W from the drain current at VDS = +10 mV less that at -10 mV, so that gate and junction leakage
    of the off device can't turn the sign."""
    names = ("v(ron_g)", "v(ron_b)", "v(ron_nd)", "i(vron_nd)", "i(vron_pd)")
    count = len(plan.vgs) * len(plan.vbs)
    vbs_step = plan.vbs[1] - plan.vbs[0]
    currents = {}
    for name, sign in (("forward", 1), ("reverse", -1)):
        columns = read_columns(Path(folder) / f"ron_{name}.dat", names, "ron")
        if len(columns[names[0]]) != count:
            raise CharacteriseError(f"ron: ron_{name}.dat has {len(columns[names[0]])} points, not {count}")
        if any(abs(value - sign * RON_VDS) > 1e-9 for value in columns["v(ron_nd)"]):
            raise CharacteriseError(f"ron: ron_{name}.dat was not run at VDS = {sign * RON_VDS:g}")
        found = {}
        for vgs, vbs, drain_n, drain_p in zip(*(columns[name] for name in names if name != "v(ron_nd)")):
            column = index_on(vgs, plan.vgs[0], VGS_STEP, len(plan.vgs), "ron", "VGS")
            row = index_on(vbs, plan.vbs[0], vbs_step, len(plan.vbs), "ron", "VBS")
            if (row, column) in found:
                raise CharacteriseError(f"ron: VGS = {vgs:g}, VBS = {vbs:g} appears twice in ron_{name}.dat")
            # The nmos drain source sinks the drain current and the pmos one delivers it.
            found[row, column] = (-drain_n, drain_p)
        currents[name] = found
    tables = {}
    for index, role in enumerate(("nmos", "pmos")):
        table = []
        for row, vbs in enumerate(plan.vbs):
            values = []
            for column, vgs in enumerate(plan.vgs):
                conductance = (currents["forward"][row, column][index] - currents["reverse"][row, column][index]) / (2 * RON_VDS)
                if not conductance > 0:
                    raise CharacteriseError(f"ron: {role} Ron at VGS = {vgs:g}, VBS = {vbs:g} is not positive "
                                            f"(dI/dVDS = {conductance:g} S)")
                values.append(float(f"{plan.width / conductance:.6g}"))
            table.append(values)
        tables[role] = {"vgs": list(plan.vgs), "vbs": [abs(value) if role == "pmos" else value for value in plan.vbs],
                        "ohm_um": table}
    return tables


def read_gmid(folder, plan, corner):
    fine = fine_vgs(plan)
    lengths = range(1, len(plan.lengths) + 1)
    names = ("v(gmid_g)", "v(gmid_d)") + tuple(f"i(vgmid_{r}{index})" for index in lengths for r in "np")
    currents = {}
    for name, drain in gds_drains(corner).items():
        columns = read_columns(Path(folder) / f"gmid_{name}.dat", names, "gmid")
        if len(columns["v(gmid_g)"]) != len(fine):
            raise CharacteriseError(f"gmid: gmid_{name}.dat has {len(columns['v(gmid_g)'])} points, not {len(fine)}")
        for vgs, wanted in zip(columns["v(gmid_g)"], fine):
            if abs(vgs - wanted) > 1e-6:
                raise CharacteriseError(f"gmid: gmid_{name}.dat has VGS = {vgs:g} where {wanted:g} belongs")
        if any(abs(value - drain) > 1e-6 for value in columns["v(gmid_d)"]):
            raise CharacteriseError(f"gmid: gmid_{name}.dat was not run at VDS = {drain:g}")
        # the nmos source current leaves through its ammeter, the pmos one enters through it
        currents[name] = {(r, index): [sign * value for value in columns[f"i(vgmid_{r}{index})"]]
                          for index in lengths for r, sign in (("n", 1), ("p", -1))}
    step = round(VGS_STEP / FINE_STEP)
    tables = {}
    for role in ("nmos", "pmos"):
        table = {"l_um": list(plan.lengths), "vgs": list(plan.vgs), "gm_id": [], "id_w": [], "gds_w": []}
        for index in lengths:
            key = (role[0], index)
            middle, low, high = currents["mid"][key], currents["low"][key], currents["high"][key]
            gm_id, id_w, gds_w = [], [], []
            for point in range(len(plan.vgs)):
                at = 1 + step * point
                drain = middle[at]
                gm = (middle[at + 1] - middle[at - 1]) / (2 * FINE_STEP)
                gds = (high[at] - low[at]) / (2 * GDS_STEP)
                where = f"{role} L = {plan.lengths[index - 1]:g} um, VGS = {plan.vgs[point]:g}"
                positive(drain, "gmid", f"{where}: ID")
                positive(gm, "gmid", f"{where}: gm")
                positive(gds, "gmid", f"{where}: gds")
                gm_id.append(float(f"{gm / drain:.6g}"))
                id_w.append(float(f"{drain / plan.width:.6g}"))
                gds_w.append(float(f"{gds / plan.width:.6g}"))
            table["gm_id"].append(gm_id)
            table["id_w"].append(id_w)
            table["gds_w"].append(gds_w)
        tables[role] = table
    return tables


def read_cap(folder, plan):
    columns = read_columns(Path(folder) / "cap.dat", CAP_VECTORS, "cap")
    if len(columns[CAP_VECTORS[0]]) != 1:
        raise CharacteriseError(f"cap: cap.dat has {len(columns[CAP_VECTORS[0]])} rows, not 1")
    farads = 1 / (2 * math.pi * FREQUENCY)
    keys = {"on": "cgg_on_ff_per_um", "off": "cgg_off_ff_per_um", "j0": "cj0_ff_per_um", "jhalf": "cj_half_ff_per_um"}
    tables = {}
    for role in ("nmos", "pmos"):
        table = {}
        for name, key in keys.items():
            # A gate source delivers the gate current (-jwC) and a body source sinks the drain-body current (+jwC).
            sign = 1 if name.startswith("j") else -1
            small, large = (sign * columns[f"im_{role[0]}{name}_{size}"][0] * farads for size in (1, 2))
            positive(small, "cap", f"{role} {key} of the {plan.width:g} um device")
            value = positive((large - small) * 1e15 / plan.width, "cap", f"{role} {key}")
            table[key] = float(f"{value:.6g}")
        tables[role] = table
    return tables


def read_mim(folder):
    columns = read_columns(Path(folder) / "mim.dat", ("im_mim",), "mim")
    if len(columns["im_mim"]) != 1:
        raise CharacteriseError(f"mim: mim.dat has {len(columns['im_mim'])} rows, not 1")
    value = -columns["im_mim"][0] / (2 * math.pi * FREQUENCY) * 1e15 / MIM_SIDE_UM ** 2
    positive(value, "mim", "capacitance per area")
    return float(f"{value:.6g}")


def read_tables(folder, plan, corner):
    return {"ron": read_ron(folder, plan), "cap": read_cap(folder, plan), "gmid": read_gmid(folder, plan, corner),
            "mim_ff_per_um2": read_mim(folder)}


# one corner

def describe(kit, corner):
    if kit.family == "ihp":
        models = f"cornerMOSlv.lib mos_{corner.process}, cornerCAP.lib cap_{corner.cap}, cornerRES.lib res_{corner.res}"
    else:
        models = (f"sky130.lib.spice section {corner.process}"
                  + (f" with res_{corner.res} and cap_{corner.cap}" if corner.res != "typ" else ""))
    nmos, pmos = kit.model(kit.nmos), kit.model(kit.pmos)
    return (f"by anapathsizer.characterise from {models} ({kit.name}), as signoff loads them for this corner. "
            f"Devices {nmos} and {pmos} of {FINGERS * kit.finger_um:g} um in {FINGERS} fingers, ron and cap at the smallest length. "
            f"Capacitance per um is the difference between {2 * FINGERS * kit.finger_um:g} um in {2 * FINGERS} fingers and the unit device, "
            f"without the fixed fringe of each device. "
            f"pmos vgs and vbs are magnitudes in the nmos sense (vgs source above gate, vbs body above source). "
            f"Ron x W from the currents at VDS = +-{RON_VDS * 1e3:g} mV; cgg with VDS = VBS = 0; cj is the drain-body capacitance with gate and "
            f"source at 0; gm/ID from the source current of a {FINE_STEP * 1e3:g} mV sweep and gds from VDS = VDD/2 +- {GDS_STEP * 1e3:g} mV; "
            f"capacitances by AC at {FREQUENCY:g} Hz; MIM {kit.mim} of {MIM_SIDE_UM:g} x {MIM_SIDE_UM:g} um.")


def characterise_corner(chip, kit, corner, plan, out):
    folder = Path(out) / chip.name / corner.name
    try:
        text, status, seconds = ngspice(folder, deck(chip, kit, corner, plan), kit)
        check_log(text, status)
        tables = read_tables(folder, plan, corner)
    except OSError as error:
        raise CharacteriseError(f"{chip.name} {corner.name}: models: {error}") from None
    except CharacteriseError as error:
        raise CharacteriseError(f"{chip.name} {corner.name}: {error}") from None
    data = {"chip": chip.name, "kit": kit.name, "corner": corner.name, "process": corner.process,
            "vdd": corner.vdd, "temp": corner.temp, "generated": describe(kit, corner), "seconds": round(seconds, 2),
            **tables}
    return data, seconds


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    return temporary


def chip_and_kit(spec_path):
    chip = spec.read(spec_path)
    return chip, kits.KITS[chip.kit]


def chosen(chip, names):
    found = corners(chip)
    if not names:
        return found, found
    known = {corner.name: corner for corner in found}
    names = list(dict.fromkeys(names))
    for name in names:
        if name not in known:
            raise CharacteriseError(f"{chip.name}: no corner {name} in {limits_path(chip).relative_to(ROOT)} "
                                    f"(known: {', '.join(known)})")
    return found, [known[name] for name in names]


def run(spec_path, corners=None, jobs=1, out=OUT):
    """Characterises the chosen corners (all by default) and returns the JSON paths written."""
    chip, kit = chip_and_kit(spec_path)
    every, picked = chosen(chip, corners)
    layout = plan(chip, kit, every)
    out = Path(out)
    say(f"{chip.name}: {len(picked)} corner{'s' * (len(picked) > 1)} on {kit.name}, up to {jobs} at a time, in {shown(out / chip.name)}")
    done, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(characterise_corner, chip, kit, corner, layout, out): corner for corner in picked}
        for future in concurrent.futures.as_completed(futures):
            corner = futures[future]
            try:
                data, seconds = future.result()
            except CharacteriseError as error:
                failures.append(str(error))
                say(f"{chip.name} {corner.name}: failed")
                continue
            done[corner.name] = data
            say(f"{chip.name} {corner.name}: done ({len(done)} of {len(picked)}), {seconds:.1f} s")
    if failures:
        raise CharacteriseError(failures[0])

    # every corner or none
    temporaries = {corner.name: write_json(out / chip.name / f"{corner.name}.json", done[corner.name]) for corner in picked}
    written = []
    for name, temporary in temporaries.items():
        target = temporary.with_name(f"{name}.json")
        temporary.replace(target)
        written.append(target)
        say(f"{chip.name}: wrote {shown(target)}")
    return written


# one model load per point, for the speed ratio

def points(chip, kit, corner, plan):
    """Every bias point of the deck's analyses, as (sweep, control lines)."""
    found = []
    for sign in (1, -1):
        for vbs in plan.vbs:
            for vgs in plan.vgs:
                found.append(("ron", [f"alter vron_nd dc = {sign * RON_VDS:g}", f"alter vron_pd dc = {-sign * RON_VDS:g}",
                                      f"alter vron_g dc = {vgs:g}", f"alter vron_b dc = {vbs:g}", "op", "print i(vron_nd)"]))
    for drain in gds_drains(corner).values():
        for vgs in fine_vgs(plan):
            found.append(("gmid", [f"alter vgmid_d dc = {drain:.9g}", f"alter vgmid_g dc = {vgs:g}", "op",
                                   "print i(vgmid_n1)"]))
    for sweep, vector in (("cap", "cap_non_1"), ("mim", "mim")):
        found.append((sweep, [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"print imag(i(v{vector}))"]))
    return found


def compare(spec_path, samples=20, out=OUT):
    chip, kit = chip_and_kit(spec_path)
    every, (corner,) = chosen(chip, ["tt"])
    layout = plan(chip, kit, every)
    _, once = characterise_corner(chip, kit, corner, layout, out)
    planned = points(chip, kit, corner, layout)
    total = len(planned)
    count = min(samples, total)
    picks = [planned[int((index + 0.5) * total / count)] for index in range(count)]
    body = netlist(chip, kit, corner, layout)
    spent = 0.0
    for number, (sweep, lines) in enumerate(picks, 1):
        folder = Path(out) / chip.name / "compare" / f"point{number}"
        text = body + "\n" + "\n".join([".control", f"echo characterise: sweep {sweep}", *lines,
                                        "echo characterise: end", ".endc", ".end"]) + "\n"
        log, status, seconds = ngspice(folder, text, kit)
        try:
            check_log(log, status)
            if not re.search(r"^\S+ = \S+", log, re.M):
                raise CharacteriseError(f"{sweep}: the point printed no value")
        except CharacteriseError as error:
            raise CharacteriseError(f"{chip.name} tt compare point {number}: {error}") from None
        spent += seconds
    scaled = spent / count * total
    say(f"{chip.name}: one load per corner: {once:.2f} s, one load per point: {scaled:.1f} s "
        f"(sampled {count} of {total} points, scaled), ratio {scaled / once:.0f}")
    return once, scaled


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anapathsizer.characterise",
                                     description="Writes the Ron, capacitance, gm/ID and MIM tables of the chip's kit "
                                     "to OUT/CHIP/CORNER.json, one ngspice run for each corner of signoff/CHIP.limits.toml.")
    parser.add_argument("spec", metavar="SPEC", help="the chip's spec file, for example specs/sg13g2.toml")
    parser.add_argument("--corner", action="append", metavar="NAME", help="this corner only (may be repeated)")
    parser.add_argument("--jobs", type=int, default=1, metavar="N", help="corners run side by side (default 1)")
    parser.add_argument("--out", default=str(OUT), help="output folder (default build/char)")
    parser.add_argument("--compare", action="store_true",
                        help="also time one model load per sweep point on a sample of the tt points")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        run(arguments.spec, arguments.corner, arguments.jobs, arguments.out)
        if arguments.compare:
            compare(arguments.spec, out=arguments.out)
    except (CharacteriseError, spec.SpecError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
