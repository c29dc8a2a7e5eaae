#!/usr/bin/env python3
"""In-band IIP3 of a four-path filter under three idealised gate drivers on each kit, and their ranking."""

import argparse
import concurrent.futures
import dataclasses
import datetime
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import characterise, kits, record, spec  # noqa: E402
from anapathsizer.measure import iip3  # noqa: E402
from anapathsizer.measure.waveforms import MeasureError, read_table  # noqa: E402

CHIPS = ("sg13g2", "sky130")
CORNER = "tt"
PATHS = ("bbi_p", "bbq_p", "bbi_n", "bbq_n")
SOURCE_OHM = 50
COMMAND = "python3 studies/ideal_drivers.py"

# run limits
RUNS = 10
MAX_CYCLES = 300
MAX_POINTS_PER_CYCLE = 250
STOP_S = iip3.START_S + iip3.WINDOW_S

# Trapezoidal steps under truncation-error control with a maximum of T/50. Against uniform steps of T/1600
# at tt, on the records of commit fae966c, (a) at its best offset and (b) agreed within 0.2 dB on both kits, and
# (c) came out 0.9 dB low on SKY130 and 2.3 dB low on SG13G2, where uniform steps of T/250 had missed by up to
# 5 dB. At a trtol of 3 SKY130's (c) took 253 points a cycle, past the limit of 250.
OPTIONS = ".option klu seed=1 reltol=1e-4 trtol=3.3"
STEPS_PER_CYCLE = 50

# The clocks are B sources with quintic smoothstep edges instead of pulses, because every pulse corner is a
# breakpoint, and the restarts after them took the points that the edges needed (up to 4 dB off on SKY130).
# The smoothstep's 10-90 % is this share of its span.
SMOOTHSTEP_1090 = 0.5067

# Driver (a): five offsets evenly from VGS_off = -VDD/3 to 0 at the baseband bias, then three more, each
# halfway between the best so far and its better neighbour. VGS_off above 0 would put VGS_on above VDD.
COARSE = 5
REFINED = 3

# Section II-B and Fig. 5 of the paper, 22 nm FDSOI at 0.8 V and a 4 GHz LO
PAPER = {"a": "14 (VGS_on,0 = 750 mV, V_OFFSET = -50 mV)", "b": "22.6 (swept, best at VGS_on = 625 mV)",
         "c": "> 26 (V_off = -400 mV)"}

PENDING = ROOT / "signoff" / "pending"
DOCUMENT = ROOT / "doc" / "studies" / "ideal_drivers.md"
BUILD = ROOT / "build" / "study"
END = "ideal_drivers: end"


class StudyError(ValueError):
    pass


def say(text):
    print(f"ideal_drivers: {text}", flush=True)


@dataclasses.dataclass(frozen=True)
class Setup:
    chip: object
    kit: object
    corner: object
    m0: object
    vbb: float
    c_bb: float
    edge: float
    tone_dbm: float

    @classmethod
    def of(cls, name, root=ROOT):
        try:
            chip = spec.read(Path(root) / "specs" / f"{name}.toml")
            sized = record.read(Path(root) / "sizing" / f"{name}.json")
            m0 = sized.cell("bootsw").device("M0")
            bias = {key: sized.bias[key] for key in ("vbb", "c_bb", "clock_edge", "tone_dbm")}
            corner = next((item for item in characterise.corners(chip) if item.name == CORNER), None)
        except (spec.SpecError, record.RecordError, characterise.CharacteriseError) as error:
            raise StudyError(f"{name}: {error}") from None
        except KeyError as error:
            raise StudyError(f"{name}: the sizing record has no {error}") from None
        if corner is None:
            raise StudyError(f"{name}: signoff/{name}.limits.toml has no corner {CORNER}")
        if (sized.kit, sized.f_lo) != (chip.kit, chip.f_lo):
            raise StudyError(f"{name}: sizing/{name}.json was sized for {sized.kit} at {sized.f_lo:g} Hz, not for the spec")
        for key, value in bias.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"{name}: the sizing record's bias.{key} is not a finite number")
        if min(bias["vbb"], bias["c_bb"], bias["clock_edge"]) <= 0:
            raise StudyError(f"{name}: the sizing record's bias.vbb, c_bb and clock_edge must be positive")
        return cls(chip, kits.KITS[chip.kit], corner, m0, float(bias["vbb"]), float(bias["c_bb"]),
                   float(bias["clock_edge"]), float(bias["tone_dbm"]))

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def cycles(self):
        return round(STOP_S * self.chip.f_lo)

    def coarse_offsets(self):
        return [round(self.vbb - self.vdd / 3 * (1 - index / (COARSE - 1)), 4) for index in range(COARSE)]


@dataclasses.dataclass(frozen=True)
class Run:
    driver: str
    offset: float = 0.0      # V, driver (a) only

    @property
    def name(self):
        return f"a_{round(self.offset * 1000, 2):g}mv" if self.driver == "a" else self.driver


@dataclasses.dataclass(frozen=True)
class Outcome:
    run: Run
    result: iip3.Result
    bb_dc: float
    points_per_cycle: float
    seconds: float


# deck

def clock_source(setup, index):
    """Clock of path index, high from index/4 to (index + 1)/4 of the period between its 50 % points."""
    span = setup.edge / SMOOTHSTEP_1090 * setup.chip.f_lo
    # phase from 0 to 1 in each period, wrapping in the middle of the low time
    phase = f"(time * {setup.chip.f_lo:.9g} + {0.5 + span / 2 - index / 4:.9g})"
    wrapped = f"({phase} - floor({phase}))"
    ramps = []
    for start in (0.5, 0.75):
        ramp = f"min(max(({wrapped} - {start}) / {span:.6g}, 0), 1)"
        ramps.append(f"{ramp}*{ramp}*{ramp}*(10 - 15*{ramp} + 6*{ramp}*{ramp})")
    return f"bck{index} ck{index} 0 v = {setup.vdd:g} * ({ramps[0]} - {ramps[1]})"


def gate_source(setup, run, index):
    gate, clock, bb = f"g{index}", f"ck{index}", PATHS[index]
    if run.driver == "a":
        return f"bg{index} {gate} 0 v = v({clock}) + {run.offset:.6g}"
    if run.driver == "b":
        return f"bg{index} {gate} 0 v = v({clock}) + v({bb})"
    if run.driver == "c":
        return f"bg{index} {gate} 0 v = v({clock}) / {setup.vdd:g} * (v({bb}) + {setup.vdd:g})"
    raise StudyError(f"no driver {run.driver}")


def deck(setup, run):
    chip, corner, m0 = setup.chip, setup.corner, setup.m0
    period = 1 / chip.f_lo
    amplitude = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (setup.tone_dbm / 10))
    described = {"a": f"the clock plus {run.offset:g} V", "b": "the clock plus the baseband voltage",
                 "c": "the baseband voltage plus VDD while on, 0 V while off"}
    lines = [f"* ideal_drivers {chip.name} {run.name}: four-path filter, gates driven by {described[run.driver]}",
             f"* M0 of sizing/{chip.name}.json ({m0.w:g} um / {m0.l:g} um, {m0.ng} fingers), C_BB {setup.c_bb * 1e12:g} pF, "
             f"{corner.name}, tones of {setup.tone_dbm:g} dBm at f_LO + 30 and + 40 MHz",
             *characterise.model_lines(setup.kit, corner), OPTIONS, f".temp {corner.temp:g}",
             f".param tone_dbm={setup.tone_dbm:g}", "",
             "* RF source at the baseband bias, two tones behind 50 ohm",
             f"vbias src t1 {setup.vbb:g}",
             f"vtone1 t1 t2 sin(0 {amplitude:.6g} {chip.f_lo + iip3.TONES_HZ[0]:.9g})",
             f"vtone2 t2 0 sin(0 {amplitude:.6g} {chip.f_lo + iip3.TONES_HZ[1]:.9g})",
             f"rsrc src rf {SOURCE_OHM}", "",
             "* 25 % clocks", *[clock_source(setup, index) for index in range(4)], "",
             "* switches and baseband capacitors"]
    for index, bb in enumerate(PATHS):
        lines += [characterise.device(setup.kit, "nmos", f"xm{index}", f"rf g{index} {bb} 0", m0.w, m0.l, m0.ng),
                  f"cbb{index} {bb} 0 {setup.c_bb:.6g}"]
    lines += ["", "* gate drivers", *[gate_source(setup, run, index) for index in range(4)],
              ".ic " + " ".join(f"v({bb})={setup.vbb:g}" for bb in PATHS), "",
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "save bbi_p bbi_n",
              f"tran {period / STEPS_PER_CYCLE:.6g} {STOP_S:.6g} 0 {period / STEPS_PER_CYCLE:.6g}",
              "wrdata iip3.dat v(bbi_p) v(bbi_n)", f"echo {END}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# one run

def check_log(text, status):
    for line in text.splitlines():
        if characterise.ERROR.search(line):
            raise StudyError(f"ngspice: {line.strip()[:160]}")
    if status != 0:
        raise StudyError(f"ngspice stopped with status {status}")
    if not re.search(rf"^{re.escape(END)}\s*$", text, re.M):
        raise StudyError("ngspice stopped before the end of the control block")


def check_points(points, cycles):
    if cycles > MAX_CYCLES:
        raise StudyError(f"the transient spans {cycles} LO cycles, more than {MAX_CYCLES}")
    if points > MAX_POINTS_PER_CYCLE * cycles:
        raise StudyError(f"the transient took {points} time points, more than {MAX_POINTS_PER_CYCLE} in each of "
                         f"{cycles} LO cycles")
    return points / cycles


def simulate(setup, run, out=BUILD):
    folder = Path(out) / setup.chip.name / run.name
    try:
        text, status, seconds = characterise.ngspice(folder, deck(setup, run), setup.kit)
        check_log(text, status)
        wave = read_table(folder / "iip3.dat", iip3.COLUMNS)
        time = wave["time"]
        if abs(time[-1] - STOP_S) > 1e-12:
            raise StudyError(f"iip3.dat ends at {time[-1] * 1e9:.3f} ns, not {STOP_S * 1e9:g} ns")
        per_cycle = check_points(len(time), setup.cycles)
        result = iip3.extract(time, wave["bbi_p"] - wave["bbi_n"], iip3.tone_power(folder / "run.sp"))
        start = time >= iip3.START_S
        bb_dc = float((wave["bbi_p"][start] + wave["bbi_n"][start]).mean() / 2)
    except (StudyError, MeasureError, characterise.CharacteriseError, OSError) as error:
        raise StudyError(f"{setup.chip.name} {run.name}: {error}") from None
    return Outcome(run, result, bb_dc, per_cycle, seconds)


# sweep and ranking

def next_offset(found):
    """Halfway between the offset with the best IIP3 so far and the better of its two neighbours."""
    order = sorted(found)
    best = max(order, key=lambda offset: found[offset])
    place = order.index(best)
    neighbours = [order[index] for index in (place - 1, place + 1) if 0 <= index < len(order)]
    if not neighbours:
        raise StudyError("the sweep of (a) needs two offsets before it can refine")
    partner = max(neighbours, key=lambda offset: found[offset])
    return round((best + partner) / 2, 4)


def ranking(values):
    """Whether c > b > a, on IIP3 values rounded to 0.1 dB as the study reports them, so a tie does not hold."""
    rounded = {}
    for driver in "abc":
        value = values.get(driver)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"no IIP3 of driver ({driver}) to rank")
        rounded[driver] = round(value, 1)
    return rounded["c"] > rounded["b"] > rounded["a"]


@dataclasses.dataclass
class Study:
    setup: Setup
    outcomes: list
    cpu_seconds: float = 0.0

    def best(self, driver):
        found = [outcome for outcome in self.outcomes if outcome.run.driver == driver]
        if not found:
            raise StudyError(f"{self.setup.chip.name}: no run of driver ({driver})")
        return max(found, key=lambda outcome: outcome.result.iip3_dbm)

    def values(self):
        return {driver: self.best(driver).result.iip3_dbm for driver in "abc"}

    def holds(self):
        return ranking(self.values())


def run_kit(setup, jobs, out=BUILD):
    planned, done = RUNS, []

    def finished(outcome):
        done.append(outcome)
        say(f"{setup.chip.name}: {outcome.run.name} done ({len(done)} of {planned}), IIP3 {outcome.result.iip3_dbm:.2f} dBm, "
            f"BB at {outcome.bb_dc:.3f} V, {outcome.points_per_cycle:.0f} points a cycle, {outcome.seconds:.1f} s")

    first = [Run("a", offset) for offset in setup.coarse_offsets()] + [Run("b"), Run("c")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in concurrent.futures.as_completed([pool.submit(simulate, setup, run, out) for run in first]):
            finished(future.result())
    for _ in range(REFINED):
        found = {outcome.run.offset: outcome.result.iip3_dbm for outcome in done if outcome.run.driver == "a"}
        finished(simulate(setup, Run("a", next_offset(found)), out))
    return Study(setup, done)


# signoff/pending

def pending_key(chip):
    return f"study:{chip}:ranking"


def pending_rows(studies, commit):
    rows = {}
    for study in studies:
        if study.holds():
            continue
        a, b, c = (study.best(driver) for driver in "abc")
        rows[pending_key(study.setup.chip.name)] = (
            f"the ranking c > b > a of the idealised drivers does not hold at tt: (a) {a.result.iip3_dbm:.1f} dBm at "
            f"V_OFFSET {a.run.offset:g} V, (b) {b.result.iip3_dbm:.1f} dBm, (c) {c.result.iip3_dbm:.1f} dBm "
            f"(`{COMMAND}` at {commit}, doc/studies/ideal_drivers.md)")
    return rows


def update_pending(path, chips, rows):
    """Replaces the study's own rows (study:* and study:CHIP:ranking of the chips run) with rows, keeping every other line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path.name} can't be read ({error.strerror})") from None
    owned = {"study:*"} | {pending_key(chip) for chip in chips}
    kept, place = [], None
    for line in lines:
        words = line.split(maxsplit=1)
        if words and words[0] in owned:
            place = len(kept) if place is None else place
            continue
        kept.append(line)
    width = max([len(key) for key in rows] + [28])
    new = [f"{key.ljust(width)} {reason}" for key, reason in sorted(rows.items())]
    place = len(kept) if place is None else place
    text = "\n".join(kept[:place] + new + kept[place:]) + "\n"
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    return temporary


# document

def commit_of(root=ROOT):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "studies", "anapathsizer", "sizing", "specs",
                                  "signoff"], cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise StudyError("no git commit to name the run by") from None
    # signoff/pending is the study's own output, so a change there does not make the run differ from the commit
    changed = [line[3:] for line in changed.splitlines() if line[3:] != "signoff/pending"]
    return f"{commit} with local changes" if changed else commit


def dbm(value):
    return f"{value:.1f}"


def document(studies, commit, date):
    lines = ["# Idealised gate drivers", "",
             f"Generated by `{COMMAND}` at commit {commit} on {date}. Do not edit.", "",
             "The study repeats Section II-B of \"A 1-8 GHz, 190 MHz BB BW Mixer-First Receiver With Bootstrapped "
             "Mixer Switches Achieving Over 16 dBm In-Band IIP3\" (IEEE JSSC, 2025) on each kit. A four-path filter "
             "with the kit's M0 and C_BB from the sizing record is driven from a 50 ohm source at the spec's LO, and "
             "its gates come from ideal behavioural sources. The only judgement is whether the in-band IIP3 ranks "
             "the drivers c > b > a at tt, as Fig. 5 of the paper does.", "",
             "| driver | gate while on | gate while off |", "|---|---|---|",
             "| (a) | VDD + V_OFFSET | V_OFFSET |",
             "| (b) | VDD + V(BB) | V(BB) |",
             "| (c) | VDD + V(BB) | 0 V |", "",
             "V(BB) is the path's own baseband node, so in (b) and (c) the gate follows the signal. The RF source "
             "sits at the record's VBB, which sets the baseband bias. V_OFFSET of (a) is swept from VGS_off = -VDD/3 "
             "to 0 against VBB in five steps and refined three times around the best, so VGS_on stays within VDD. "
             "BB settles somewhat below VBB because each switch leaves its channel charge on C_BB as it turns off. "
             "The source is not corrected for that, and the run tables give VGS at the measured BB level.", "",
             "## Results", "",
             "| kit | M0 | C_BB | (a) IIP3 | (a) V_OFFSET | (b) IIP3 | (c) IIP3 | c > b > a |",
             "|---|---|---|---|---|---|---|---|"]
    for study in studies:
        setup, (a, b, c) = study.setup, (study.best(driver) for driver in "abc")
        lines.append(f"| {setup.chip.name} | {setup.m0.w:g} um / {setup.m0.l:g} um | {setup.c_bb * 1e12:g} pF | "
                     f"{dbm(a.result.iip3_dbm)} dBm | {a.run.offset:g} V | {dbm(b.result.iip3_dbm)} dBm | "
                     f"{dbm(c.result.iip3_dbm)} dBm | {'holds' if study.holds() else 'does not hold'} |")
    lines.append(f"| paper, 22 nm FDSOI, 0.8 V, 4 GHz | | 6 pF | {PAPER['a']} | | {PAPER['b']} | {PAPER['c']} | holds |")
    lines += ["", "A ranking that does not hold stands on signoff/pending as study:CHIP:ranking. The paper sweeps the "
              "offset of (b) too, while here (b) runs at VGS_on = VDD only.", ""]

    for study in studies:
        setup = study.setup
        lines += [f"## Runs on {setup.chip.name}", "",
                  f"{setup.kit.name} at {setup.corner.name} ({setup.vdd:g} V, {setup.corner.temp:g} C), LO "
                  f"{setup.chip.f_lo / 1e6:g} MHz, VBB {setup.vbb:g} V, clock edges of {setup.edge * 1e12:g} ps "
                  f"(10-90 %). VGS of (a) is given at the measured BB level. CPU time of the kit's runs was "
                  f"{study.cpu_seconds:.0f} s.", "",
                  "| run | V_OFFSET | VGS on / off | IIP3 at 20 MHz | IIP3 at 50 MHz | IIP3 | BB level | points a cycle |",
                  "|---|---|---|---|---|---|---|---|"]
        ordered = sorted(study.outcomes, key=lambda outcome: (outcome.run.driver, outcome.run.offset))
        for outcome in ordered:
            run, result = outcome.run, outcome.result
            if run.driver == "a":
                offset = f"{run.offset:g} V"
                vgs = f"{setup.vdd + run.offset - outcome.bb_dc:.3f} / {run.offset - outcome.bb_dc:.3f} V"
            else:
                offset, vgs = "", f"{setup.vdd:g} / {'0' if run.driver == 'b' else f'{-outcome.bb_dc:.3f}'} V"
            lines.append(f"| {run.name} | {offset} | {vgs} | {dbm(result.iip3_each_dbm[0])} dBm | "
                         f"{dbm(result.iip3_each_dbm[1])} dBm | {dbm(result.iip3_dbm)} dBm | {outcome.bb_dc:.3f} V | "
                         f"{outcome.points_per_cycle:.0f} |")
        lines.append("")

    lines += ["## Method", "",
              "Each run is one ngspice transient of 140 ns with one thread, in build/study/CHIP/RUN/. Two tones of "
              "the record's tone power (the iip3 testbench's) sit at f_LO + 30 and + 40 MHz, so IM3 falls at 20 and "
              "50 MHz and no second-order product lands on an IM3 bin. anapathsizer/measure/iip3.py reads the "
              "differential I output (BBI_P - BBI_N) in a rectangular window of 100 ns after 40 ns, where every "
              "product lies on the 10 MHz grid. Each IM3 bin is referred to the input through a one-pole response "
              "fitted to the two fundamentals of the same run, and IIP3 = P_avail + (P_fund - P_IM3)/2 is taken "
              "at the worse bin.", "",
              "The clocks have quintic edges with the record's 10-90 % time instead of the corners of a pulse, and "
              "ngspice takes trapezoidal steps under truncation-error control with a maximum of T/50, within the "
              "limit of 250 points a cycle. Held once against uniform steps of T/1600 at tt on the records of commit "
              "fae966c, these settings gave (a) at its best offset and (b) within 0.2 dB on both kits, and (c) 0.9 dB "
              "low on SKY130 and 2.3 dB low on SG13G2, so (c)'s lead in the ranking is if anything understated. The "
              "study runs one tone "
              "power and does not check the IM3 slope, so each figure is extrapolated from that power.", ""]
    return "\n".join(lines)


# main

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Runs the idealised-driver study on both kits at tt, "
                                     "writes doc/studies/ideal_drivers.md and its rows of signoff/pending.")
    parser.add_argument("--jobs", type=int, default=2, metavar="N", help="ngspice runs side by side (default 2)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        commit = commit_of()
        setups = [Setup.of(name) for name in CHIPS]
        studies = []
        for setup in setups:
            say(f"{setup.chip.name}: {RUNS} runs at {setup.corner.name} in {BUILD.relative_to(ROOT) / setup.chip.name}, "
                f"up to {arguments.jobs} at a time")
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            study = run_kit(setup, arguments.jobs)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            study.cpu_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            studies.append(study)

        rows = pending_rows(studies, commit)
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        DOCUMENT.parent.mkdir(parents=True, exist_ok=True)
        written = DOCUMENT.with_name(DOCUMENT.name + ".tmp")
        written.write_text(document(studies, commit, date))
        pending = update_pending(PENDING, CHIPS, rows)
    except StudyError as error:
        print(f"ideal_drivers: {error}", file=sys.stderr)
        return 1

    written.replace(DOCUMENT)
    pending.replace(PENDING)
    for study in studies:
        name, a = study.setup.chip.name, study.best("a")
        print(f"{name}_iip3_a_dbm = {a.result.iip3_dbm:.2f}")
        print(f"{name}_offset_a_v = {a.run.offset:g}")
        print(f"{name}_iip3_b_dbm = {study.best('b').result.iip3_dbm:.2f}")
        print(f"{name}_iip3_c_dbm = {study.best('c').result.iip3_dbm:.2f}")
        print(f"{name}_cpu_s = {study.cpu_seconds:.1f}")
        say(f"{name}: ranking c > b > a {'holds' if study.holds() else 'does not hold, listed as ' + pending_key(name)}")
    say(f"wrote {DOCUMENT.relative_to(ROOT)} and {len(rows)} study rows of {PENDING.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
