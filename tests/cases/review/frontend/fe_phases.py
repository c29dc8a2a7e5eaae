"""The fe_phases deck on the R/C-extracted frontend, with each half's inner nets found in the extracted netlist and
saved beside the ports, and its phase timing, gate edges, conduction windows and local supplies.

Run by signoff as a command (cell frontend): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
`python3 fe_phases.py FOLDER` measures an earlier run again.
"""

import collections
import os
import re
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

from anapathsizer.measure.edges import edge_durations, plateau
from anapathsizer.measure.stress import NGSPICE_ERROR, bench_lines, parameter_names, without_parameters
from anapathsizer.measure.waveforms import Clock, MeasureError, crossings, read_table, run, window_mean

# A half that does not switch leaves empty windows, which the table says in words.
warnings.simplefilter("ignore", RuntimeWarning)

DECK = Path(__file__).with_suffix(".sp")
PATHS = ("BBI_P", "BBQ_P", "BBI_N", "BBQ_N")
# each half is named by its path's baseband node, U or L for the upper or lower row, and the x of its M0 (um)
PORTS = ("time", "rf", "bbi_p", "bbq_p", "bbi_n", "bbq_n", "i_vdd")
ROLES = ("clk", "ck", "g", "bb", "vdd", "vss")
PERIODS = 8          # read over the last 8 LO periods
VTH = 0.45           # our estimate of M0's threshold at VSB = VBB, for the conduction windows


def mos_devices(netlist):
    """(drain, gate, source, type, width um) of every MOS in the flat extracted frontend."""
    devices = []
    for line in Path(netlist).read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        if words and words[-1] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            width = float(re.search(r" w=([\d.]+)u", line).group(1))
            devices.append((words[0], words[1], words[2], words[-1][8], width))
    return devices


def net(piece):
    return piece.split("__")[0]


def middle(pieces):
    pieces = sorted(set(pieces))
    if not pieces:
        raise MeasureError("a probe search found no piece")
    return pieces[len(pieces) // 2]


def channel(device, name):
    """The device's channel terminal on net name, or None."""
    drain, _, source, _, _ = device
    return drain if net(drain) == name else source if net(source) == name else None


def probes(netlist):
    """{half: {role: piece}} and {phase: {role: piece}}, found by connection: M0's fingers join RF and a baseband
    node, M1 (gate at VDD) joins G to CK, the output inverter joins CK to the rails and its gate is CKB, and the first
    inverter's gates are the phase."""
    devices = mos_devices(netlist)
    halves = collections.defaultdict(list)
    for device in devices:
        drain, gate, source, kind, _ = device
        if kind == "n" and {net(drain)[:2], net(source)[:2]} == {"RF", "BB"}:
            halves[(net(source) if net(source).startswith("BB") else net(drain), net(gate))].append(device)
    if len(halves) != 8 or any(len(fingers) < 4 for fingers in halves.values()):
        raise MeasureError(f"found {len(halves)} groups of M0 fingers in the netlist, not 8")
    found = {}
    for (bb, g), fingers in halves.items():
        m1 = [d for d in devices if d[3] == "n" and net(d[1]) == "VDD" and channel(d, g)]
        ck = net(m1[0][0]) if net(m1[0][2]) == g else net(m1[0][2])
        mi2n = [d for d in devices if d[3] == "n" and channel(d, ck) and channel(d, "VSS")]
        ckb = net(mi2n[0][1])
        mi2p = [d for d in devices if d[3] == "p" and net(d[1]) == ckb and channel(d, "VDD")]
        mi1n = [d for d in devices if d[3] == "n" and channel(d, ckb) and channel(d, "VSS")]
        # the name of M0's gate net holds the coordinates of its first point, in um
        x, y = (float(part.replace("_", ".")) for part in re.match(r"net_(\d+_\d+)_(\d+_\d+)", g).groups())
        name = f"{bb}_{'U' if y > 165 else 'L'}{round(x)}"
        found[name] = {"clk": middle(d[1] for d in mi1n), "ck": middle(channel(d, ck) for d in mi2n),
                       "g": middle(d[1] for d in fingers), "bb": middle(channel(d, bb) for d in fingers),
                       "vdd": middle(channel(d, "VDD") for d in mi2p), "vss": middle(channel(d, "VSS") for d in mi2n),
                       "phase": net(mi1n[0][1])}
    phases = {}
    for k in range(4):
        stage = [d for d in devices if net(d[1]) == f"xdiv_p{k}b"]
        phases[f"P{k}"] = {"out": middle(channel(d, f"p{k}") for d in stage if channel(d, f"p{k}")),
                           "vdd": middle(channel(d, "VDD") for d in stage if channel(d, "VDD")),
                           "vss": middle(channel(d, "VSS") for d in stage if channel(d, "VSS"))}
    order = sorted(found, key=lambda name: (PATHS.index(name[:5]), name[6] != "U"))
    return {name: found[name] for name in order}, phases


def columns(halves, phases):
    names = [f"{phase}_{role}" for phase in phases for role in ("out", "vdd", "vss")]
    names += [f"{half}_{role}" for half in halves for role in ROLES]
    vectors = [f"xdut.{phases[phase][role]}" for phase in phases for role in ("out", "vdd", "vss")]
    vectors += [f"xdut.{halves[half][role]}" for half in halves for role in ROLES]
    return names, vectors


def simulate(folder):
    header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST"))
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
    halves, phases = probes(netlist)
    names, vectors = columns(halves, phases)
    (folder / "fe_probes.txt").write_text("".join(f"{name} {vector}\n" for name, vector in zip(names, vectors)))

    corner = parameter_names(header)
    lines = []
    for line in bench_lines(DECK):
        lines += without_parameters(line, corner) if line.lower().startswith(".param ") else [line]
    at = next(index for index, line in enumerate(lines) if line.lower().startswith("save "))
    lines[at + 1:at + 1] = [f"save {' '.join(vectors[start:start + 6])}" for start in range(0, len(vectors), 6)]
    at = next(index for index, line in enumerate(lines) if line.startswith("wrdata fe_phases.dat"))
    lines.insert(at + 1, "wrdata fe_probes.dat " + " ".join(f"v({vector})" for vector in vectors))
    title = DECK.read_text().partition("\n")[0]
    deck = folder / "fe_phases_run.sp"
    deck.write_text("\n".join([title, f'.include "{Path(header).absolute()}"', f'.include "{Path(netlist).absolute()}"',
                               *lines, ".end"]) + "\n")
    log = folder / "fe_phases_run.log"
    with open(log, "wb") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
    marked = [line.strip() for line in log.read_text(errors="replace").splitlines() if NGSPICE_ERROR.search(line)]
    if marked or done.returncode:
        raise MeasureError(f"ngspice: {marked[0] if marked else f'status {done.returncode}'} (see {log})")
    return measure(folder)


def modulo(times, reference, period):
    """Mean offset of the times from the reference edges, folded into (-period/2, period/2]."""
    offsets = (np.asarray(times) - reference + period / 2) % period - period / 2
    return float(np.mean(offsets))


def measure(folder):
    pairs = [line.split() for line in (folder / "fe_probes.txt").read_text().splitlines()]
    names = [name for name, _ in pairs]
    halves = [name[:-4] for name in names if name.endswith("_clk")]
    wave = read_table(folder / "fe_phases.dat", PORTS)
    probed = read_table(folder / "fe_probes.dat", ["time"] + names)
    if len(probed["time"]) != len(wave["time"]) or np.any(probed["time"] != wave["time"]):
        raise MeasureError("fe_phases.dat and fe_probes.dat have different time points")
    wave |= probed
    t = wave["time"]
    lines = []
    reference = Clock(t, wave["P0_out"])
    period = reference.period
    start = t[-1] - PERIODS * period
    ref = reference.rises[reference.rises > start - period / 2]
    ref0 = ref[0]

    def keep(times):
        return times[times > start]

    def mid_times(name, low=None, high=None):
        y = wave[name]
        clock = Clock(t, y)
        mid = clock.mid if low is None else (low + high) / 2
        return keep(crossings(t, y, mid, True)), keep(crossings(t, y, mid, False))

    # divider outputs: their rises and falls against P0's rise, less k quarter periods
    for k in range(4):
        rises, falls = mid_times(f"P{k}_out")
        delay = modulo(rises - k * period / 4, ref0, period)
        width = modulo(falls, ref0, period) - modulo(rises, ref0, period)
        width = width % period
        lines.append((f"p{k}_out_delay_ps", delay * 1e12))
        lines.append((f"p{k}_out_width_pct", width / period * 100))
        rail = wave[f"P{k}_vdd"] - wave[f"P{k}_vss"]
        lines.append((f"p{k}_rail_mean_v", window_mean(t, rail, start, t[-1])))
        lines.append((f"p{k}_vss_mean_v", window_mean(t, wave[f"P{k}_vss"], start, t[-1])))
        lines.append((f"p{k}_out_swing_v", float(np.ptp(wave[f"P{k}_out"][t > start]))))

    # each half: CLK and M0's gate
    centres, widths = {}, {}
    broken = False
    for half in halves:
        path = PATHS.index(half[:5])
        quarter = path * period / 4
        rises, falls = mid_times(f"{half}_clk")
        lines.append((f"{half.lower()}_clk_delay_ps", modulo(rises - quarter, ref0, period) * 1e12))
        lines.append((f"{half.lower()}_clk_fall_delay_ps", modulo(falls - quarter, ref0, period) * 1e12))
        clk = Clock(t, wave[f"{half}_clk"])
        ten, ninety = clk.low + 0.1 * (clk.high - clk.low), clk.low + 0.9 * (clk.high - clk.low)
        clk_rises = edge_durations(clk.falls[clk.falls > start - period], crossings(t, wave[f"{half}_clk"], ten, True),
                                   crossings(t, wave[f"{half}_clk"], ninety, True))
        clk_falls = edge_durations(clk.rises[clk.rises > start - period], crossings(t, wave[f"{half}_clk"], ninety, False),
                                   crossings(t, wave[f"{half}_clk"], ten, False))
        if clk_rises and clk_falls:
            lines.append((f"{half.lower()}_clk_rise_ps", np.mean(clk_rises) * 1e12))
            lines.append((f"{half.lower()}_clk_fall_ps", np.mean(clk_falls) * 1e12))
        lines.append((f"{half.lower()}_clk_swing_v", clk.high - clk.low))

        g = wave[f"{half}_g"]
        lines.append((f"{half.lower()}_g_max_v", float(g[t > start].max())))
        try:
            ck = Clock(t, wave[f"{half}_ck"])
            on, off = ck.on_phases(), ck.off_phases()
            on, off = on[on[:, 0] > start], off[off[:, 0] > start]
            high, _ = plateau(t, g, on)
            low, _ = plateau(t, g, off)
            swing = high - low
            if high < 1.0:
                raise MeasureError(f"the gate reaches only {high:.3f} V")
            level10, level90 = low + 0.1 * swing, low + 0.9 * swing
            g_rises = edge_durations(ck.falls[ck.falls > start - period], crossings(t, g, level10, True),
                                     crossings(t, g, level90, True))
            g_falls = edge_durations(ck.rises[ck.rises > start - period], crossings(t, g, level90, False),
                                     crossings(t, g, level10, False))
            if len(g_rises) < PERIODS - 2 or len(g_falls) < PERIODS - 2:
                raise MeasureError(f"{half}: found {len(g_rises)} rising and {len(g_falls)} falling gate edges")
            lines.append((f"{half.lower()}_gate_rise_ps", np.mean(g_rises) * 1e12))
            lines.append((f"{half.lower()}_gate_fall_ps", np.mean(g_falls) * 1e12))
            lines.append((f"{half.lower()}_g_high_v", high))

            # conduction window: G above BB by our threshold estimate
            above = g - wave[f"{half}_bb"]
            on_at = keep(crossings(t, above, VTH, True))
            off_at = keep(crossings(t, above, VTH, False))
            rise_offset = modulo(on_at - quarter, ref0, period)
            fall_offset = modulo(off_at - quarter, ref0, period)
            width = (fall_offset - rise_offset) % period
            centres.setdefault(path, []).append(rise_offset + width / 2 + quarter)
            widths.setdefault(path, []).append(width)
            lines.append((f"{half.lower()}_on_at_ps", rise_offset * 1e12))
            lines.append((f"{half.lower()}_off_at_ps", fall_offset * 1e12))
        except MeasureError as error:
            lines.append(f"{half}: no gate edges or conduction window ({error})")
            broken = True

        # local supply at the output inverter, over the whole window and at its worst
        rail = wave[f"{half}_vdd"] - wave[f"{half}_vss"]
        inside = t > start
        lines.append((f"{half.lower()}_rail_mean_v", window_mean(t, rail, start, t[-1])))
        lines.append((f"{half.lower()}_rail_min_v", float(rail[inside].min())))
        lines.append((f"{half.lower()}_vss_max_v", float(wave[f"{half}_vss"][inside].max())))
        lines.append((f"{half.lower()}_vdd_min_v", float(wave[f"{half}_vdd"][inside].min())))
        lines.append((f"{half.lower()}_bb_v", window_mean(t, wave[f"{half}_bb"], start, t[-1])))

    # paths: mean conduction window, the gap to the next path's window (negative is an overlap)
    for path in range(0 if broken else 4):
        nxt = (path + 1) % 4
        width = np.mean(widths[path])
        centre = np.mean(centres[path])
        lines.append((f"path{path}_on_width_ps", width * 1e12))
        lines.append((f"path{path}_centre_ps", (centre - path * period / 4) * 1e12))
        end = centre + width / 2
        begin = np.mean(centres[nxt]) - np.mean(widths[nxt]) / 2 + (period if nxt == 0 else 0)
        lines.append((f"gap_{path}_{nxt}_ps", (begin - end) * 1e12))

    # I/Q: each path's LO fundamental from its window, I = 0 - 2, Q = 1 - 3
    if broken:
        lines.append("no windows, so no I/Q error: a path did not switch")
        return lines + tail(t, wave, start)
    w = 2 * np.pi / period
    c = [np.mean([np.sin(w * wd / 2) * np.exp(-1j * w * ce) for wd, ce in zip(widths[p], centres[p])]) for p in range(4)]
    lo_i, lo_q = c[0] - c[2], c[1] - c[3]
    ratio = lo_q / lo_i
    gain_error = abs(ratio) - 1
    phase_error = np.degrees(np.angle(ratio * 1j))
    irr = abs(lo_i * 1j + lo_q) ** 2 / abs(lo_i * 1j - lo_q) ** 2
    irr = max(irr, 1 / irr)
    lines += [("iq_gain_error_pct", gain_error * 100), ("iq_phase_error_deg", phase_error),
              ("image_rejection_db", 10 * np.log10(irr))]
    return lines + tail(t, wave, start)


def tail(t, wave, start):
    """The whole front end's supply current, RF and baseband levels."""
    lines = [("idd_ma", -window_mean(t, wave["i_vdd"], start, t[-1]) * 1e3),
             ("rf_mean_v", window_mean(t, wave["rf"], start, t[-1])),
             ("rf_ripple_v", float(np.ptp(wave["rf"][t > start])))]
    for net in ("bbi_p", "bbq_p", "bbi_n", "bbq_n"):
        lines.append((f"{net}_v", window_mean(t, wave[net], start, t[-1])))
    return lines


if __name__ == "__main__":
    arguments = sys.argv[1:]
    sys.exit(run(measure if arguments else simulate, "fe_phases", arguments))
