"""Tests of the post scripts in anapathsizer/measure on synthetic waveforms and one ngspice run."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

EDGE = 40e-12
DELAY = 100e-12
HIGH = 1.2


def run_measure(bench, folder):
    """Runs a post script as signoff would, returning its exit status, figures and text lines."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", f"anapathsizer.measure.{bench}", str(folder)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    figures, notes = {}, []
    for line in (result.stdout + result.stderr).splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert " = " not in line and not line.startswith("Error"), line
            notes.append(line)
    return result.returncode, figures, notes


def measured(bench, folder):
    status, figures, notes = run_measure(bench, folder)
    assert status == 0, notes
    return figures, notes


def refused(bench, folder):
    status, figures, notes = run_measure(bench, folder)
    assert status != 0
    assert not figures
    return " ".join(notes)


# synthetic waveforms

def rise_starts(period, cycles):
    return DELAY + period * np.arange(cycles)


def clock_corners(period, cycles):
    """CK with 25 % on time between mid-level crossings."""
    times, values = [0.0], [0.0]
    for start in rise_starts(period, cycles):
        times += [start, start + EDGE, start + period / 4, start + period / 4 + EDGE]
        values += [0.0, HIGH, HIGH, 0.0]
    return times, values


def write_table(path, names, signals, end, step=5e-12):
    """A wrdata file sampled on a uniform grid plus every corner of the signals."""
    corners = np.concatenate([np.asarray(times) for times, _ in signals])
    grid = np.unique(np.concatenate((np.arange(0, end, step), corners[corners <= end], [end])))
    columns = [grid] + [np.interp(grid, times, values) for times, values in signals]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", header=" ".join(names), comments="")


def steps_of_levels(levels, steps_of, period, start=0.0):
    """A piecewise-linear signal holding one level per step, changing 10 ps into each new step."""
    times, values = [start], [levels[0]]
    for step in (1, 2):
        change = DELAY + step * steps_of * period - period / 2
        times += [change, change + 10e-12]
        values += [levels[step - 1], levels[step]]
    return times, values


def staircase(folder, targets, period=1e-9, offsets=(-0.02, 0.03, -0.01), steps_of=20, on_phases=60,
              rons=(4.0, 4.4, 4.9), pumps=(0.75, 0.73, 0.71), shorts=(0.008, 0.010, 0.012), resistor="50",
              levels=(0.4, 0.6, 0.8), vbb="0.6", fall_lead=0.0):
    """vgs_on.dat and run.sp: BB at levels (VBB of 0.4, 0.6 and 0.8 V), VGS settling to targets in each step.

    RF sits offsets above BB (the VDS of M0), the source a further offset / ron x 50 ohm above RF,
    A pumps pumps above BB in the off phases and C_B sits shorts below BB.
    """
    on_time = period / 4
    cycles = on_phases
    bb = steps_of_levels(levels, steps_of, period)
    rf = steps_of_levels([level + offset for level, offset in zip(levels, offsets)], steps_of, period)
    src = steps_of_levels([level + offset + offset / ron * 50 for level, offset, ron in zip(levels, offsets, rons)],
                          steps_of, period)
    step_pump = steps_of_levels(pumps, steps_of, period)
    pulses = ([0.0], [0.0])
    for start in rise_starts(period, cycles + 1):
        # A is pumped 50 ps after CK falls and drops 60 ps before CK rises, as the NOR drives CKA
        pulses[0].extend([start - 60e-12, start - 40e-12, start + period / 4 + EDGE + 50e-12,
                          start + period / 4 + EDGE + 70e-12])
        pulses[1].extend([1.0, 0.0, 0.0, 1.0])
    corners = np.unique(np.concatenate((bb[0], step_pump[0], pulses[0])))
    a = (corners, np.interp(corners, *bb) + np.interp(corners, *step_pump) * np.interp(corners, *pulses))
    ck = clock_corners(period, cycles + 1)
    short = steps_of_levels([level - gap for level, gap in zip(levels, shorts)], steps_of, period)
    corners = np.unique(np.concatenate((ck[0], short[0])))
    boost = (corners, np.interp(corners, *short) + np.interp(corners, *ck))
    gate = ([0.0], [0.0])
    for index, start in enumerate(rise_starts(period, cycles)):
        step = min(index // steps_of, 2)
        reference = levels[step] + min(0.0, offsets[step])
        target = targets[step] + (0.15 if index % steps_of < steps_of - 8 else 0.0)
        fall = start + on_time + EDGE / 2 - fall_lead
        gate[0].extend([start, start + EDGE, start + EDGE + 0.2 * on_time, start + EDGE + 0.3 * on_time,
                        fall, fall + EDGE])
        gate[1].extend([0.0, reference + target + 0.3, reference + target + 0.3, reference + target,
                        reference + target, 0.0])
    end = DELAY + cycles * period
    write_table(folder / "vgs_on.dat",
                ["time", "v(xdut.ck)", "v(xdut.g)", "v(src)", "v(rf)", "v(bb)", "v(xdut.a)", "v(xdut.boost)"],
                [ck, gate, src, rf, bb, a, boost], end)
    parameter = f".param vbb={vbb}\n" if vbb is not None else ""
    (folder / "run.sp").write_text(f"synthetic vgs_on deck\n{parameter}vrf src 0 0.7\nrsrc src rf {resistor}\n.end\n")


def trapezoid(folder, rise, fall, period=1e-9, cycles=30, low=0.05, high=1.85, lead=0.0, clk_rise=30e-12,
              clk_fall=40e-12, base=0.1e-3, peak=4e-3, fall_lead=0.0, bb=0.6, vbb="0.6"):
    """edges.dat: the gate ramps linearly between low and high with the given 10-90 % times.

    The ramp up starts lead seconds before CK's rising mid-level crossing, the ramp down fall_lead before the
    falling one.
    CLK leads CK by 60 ps with its own 10-90 % times. The supply delivers base plus a 100 ps triangle of
    height peak at each CK rise, in ngspice's sense (negative), so its mean is base + peak x 50 ps / period.
    """
    gate = ([0.0], [low])
    clk = ([0.0], [0.0])
    for start in rise_starts(period, cycles):
        up = start + EDGE / 2 - lead
        down = start + period / 4 + EDGE / 2
        gate[0].extend([up, up + rise / 0.8, down - fall_lead, down - fall_lead + fall / 0.8])
        gate[1].extend([low, high, high, low])
        clk[0].extend([start - 60e-12, start - 60e-12 + clk_rise / 0.8, down - 60e-12, down - 60e-12 + clk_fall / 0.8])
        clk[1].extend([0.0, HIGH, HIGH, 0.0])
    supply = ([0.0], [-base])
    for start in rise_starts(period, cycles):
        supply[0].extend([start, start + 50e-12, start + 100e-12])
        supply[1].extend([-base, -base - peak, -base])
    end = DELAY + cycles * period
    write_table(folder / "edges.dat", ["time", "v(clk)", "v(xdut.ck)", "v(xdut.g)", "i(vdd)", "v(bb)"],
                [clk, clock_corners(period, cycles), gate, supply, ([0.0, end], [bb, bb])], end)
    parameter = f".param vbb={vbb}\n" if vbb is not None else ""
    (folder / "run.sp").write_text(f"synthetic edges deck\n{parameter}.end\n")


def settling(folder, k_share, v_cb, step_cycle, period=1e-9, before=0.6, step=0.1):
    """cbstep.dat: C_B takes the voltage v_cb[i] at the end of the off phase of cycle i.

    VBBS starts up from 0 V, then steps inside the off phase that ends cycle step_cycle. BOOST
    shares charge to k_share (v_cb + VDD) while CK is high, and A is pumped 0.7 V above VBBS while CK is low.
    """
    cycles = len(v_cb)
    on_time = period / 4
    starts = rise_starts(period, cycles)
    off_middle = starts + on_time + EDGE + (period - on_time - EDGE) / 2
    step_time = starts[step_cycle] + on_time + EDGE + 0.3 * (period - on_time - EDGE)
    vbbs = ([0.0, 3 * period, step_time, step_time + 20e-12], [0.0, before, before, before + step])
    boost = ([0.0], [v_cb[0]])
    for index, start in enumerate(starts):
        shared = k_share * (v_cb[index] + HIGH)
        following = v_cb[min(index + 1, cycles - 1)]
        boost[0].extend([start, start + 0.1 * EDGE, start + EDGE, start + on_time + EDGE / 2,
                         start + on_time + EDGE, off_middle[index]])
        boost[1].extend([v_cb[index], v_cb[index] + 0.1 * HIGH, shared, shared, v_cb[index] - 0.05, following])
    pulses = ([0.0], [0.0])
    for start in starts:
        # A is pumped 50 ps after CK falls and drops 60 ps before CK rises, as the NOR drives CKA
        pulses[0].extend([start - 60e-12, start - 40e-12, start + on_time + EDGE + 50e-12,
                          start + on_time + EDGE + 70e-12])
        pulses[1].extend([0.7, 0.0, 0.0, 0.7])
    corners = np.unique(np.concatenate((vbbs[0], pulses[0])))
    a = (corners, np.interp(corners, *vbbs) + np.interp(corners, *pulses))
    write_table(folder / "cbstep.dat", ["time", "v(xdut.ck)", "v(xdut.boost)", "v(vbbs)", "v(xdut.a)"],
                [clock_corners(period, cycles), boost, vbbs, a], DELAY + cycles * period)


def decay(k_share, tau, period, first_error, following=45, step_cycle=25, before=0.6, step=0.1):
    """v_cb per cycle: settled before the step, then e(n + 1) = k exp(-T_off / tau) e(n)."""
    ratio = k_share * math.exp(-0.75 * period / tau)
    after = before + step
    settled = [before] * (step_cycle + 1)
    return settled + [after + first_error * ratio ** n for n in range(following)], ratio


# vgs_on

def test_vgs_on_staircase_matches_hand_calculation(tmp_path):
    staircase(tmp_path, (1.10, 1.07, 1.05))
    figures, _ = measured("vgs_on", tmp_path)
    assert figures["vgs_lo_v"] == pytest.approx(1.10, abs=1e-5)
    assert figures["vgs_mid_v"] == pytest.approx(1.07, abs=1e-5)
    assert figures["vgs_hi_v"] == pytest.approx(1.05, abs=1e-5)
    assert figures["bb_lo_v"] == pytest.approx(0.4, abs=1e-5)
    assert figures["bb_dc_v"] == pytest.approx(0.6, abs=1e-5)
    assert figures["bb_hi_v"] == pytest.approx(0.8, abs=1e-5)
    assert figures["dev_pct"] == pytest.approx(0.03 / 1.07 * 100, rel=1e-3)
    assert figures["ron_lo_ohm"] == pytest.approx(4.0, rel=1e-4)
    assert figures["ron_mid_ohm"] == pytest.approx(4.4, rel=1e-4)
    assert figures["ron_hi_ohm"] == pytest.approx(4.9, rel=1e-4)
    assert figures["ron_dev_pct"] == pytest.approx(0.5 / 4.4 * 100, rel=1e-3)
    assert figures["a_pump_v"] == pytest.approx(0.71, abs=1e-5)
    assert figures["cb_short_mv"] == pytest.approx(12.0, abs=1e-3)


@pytest.mark.parametrize("low, expected", [(1.102, 10.2), (1.098, 9.8)])
def test_vgs_on_deviation_near_limit(tmp_path, low, expected):
    staircase(tmp_path, (low, 1.0, 0.95), period=2e-9)
    figures, _ = measured("vgs_on", tmp_path)
    assert figures["dev_pct"] == pytest.approx(expected, abs=0.02)
    assert (figures["dev_pct"] > 10) == (expected > 10)


@pytest.mark.parametrize("targets, larger", [((1.03, 1.07, 1.12), 0.05), ((1.12, 1.07, 1.03), 0.05),
                                             ((1.11, 1.07, 1.04), 0.04), ((1.04, 1.07, 1.11), 0.04)])
def test_vgs_on_takes_the_larger_deviation(tmp_path, targets, larger):
    staircase(tmp_path, targets)
    figures, _ = measured("vgs_on", tmp_path)
    assert figures["dev_pct"] == pytest.approx(larger / 1.07 * 100, rel=1e-3)


@pytest.mark.parametrize("rons, larger", [((4.0, 4.4, 5.0), 0.6), ((5.0, 4.4, 4.0), 0.6),
                                          ((3.9, 4.4, 4.8), 0.5), ((4.8, 4.4, 3.9), 0.5)])
def test_vgs_on_takes_the_larger_ron_deviation(tmp_path, rons, larger):
    staircase(tmp_path, (1.10, 1.07, 1.05), rons=rons)
    figures, _ = measured("vgs_on", tmp_path)
    assert figures["ron_dev_pct"] == pytest.approx(larger / 4.4 * 100, rel=1e-3)


@pytest.mark.parametrize("pumps, least", [((0.70, 0.75, 0.80), 0.70), ((0.80, 0.75, 0.70), 0.70),
                                          ((0.78, 0.69, 0.74), 0.69)])
def test_vgs_on_takes_the_least_pump_height(tmp_path, pumps, least):
    staircase(tmp_path, (1.10, 1.07, 1.05), pumps=pumps)
    figures, _ = measured("vgs_on", tmp_path)
    assert figures["a_pump_v"] == pytest.approx(least, abs=1e-5)


@pytest.mark.parametrize("shorts, largest", [((0.004, 0.009, 0.015), 15.0), ((0.015, 0.009, 0.004), 15.0),
                                             ((0.006, 0.021, 0.011), 21.0)])
def test_vgs_on_takes_the_largest_shortfall(tmp_path, shorts, largest):
    staircase(tmp_path, (1.10, 1.07, 1.05), shorts=shorts)
    figures, _ = measured("vgs_on", tmp_path)
    assert figures["cb_short_mv"] == pytest.approx(largest, abs=1e-3)


@pytest.mark.parametrize("on_phases", [59, 61])
def test_vgs_on_needs_exactly_60_on_phases(tmp_path, on_phases):
    staircase(tmp_path, (1.10, 1.07, 1.05), on_phases=on_phases)
    assert "60" in refused("vgs_on", tmp_path)


def test_vgs_on_reads_the_gate_before_it_falls(tmp_path):
    # The gate falls from 40 ps before CK's mid level, inside the last quarter of the on phase.
    staircase(tmp_path, (1.10, 1.07, 1.05), fall_lead=40e-12)
    figures, _ = measured("vgs_on", tmp_path)
    assert figures["vgs_mid_v"] == pytest.approx(1.07, abs=1e-5)
    assert figures["dev_pct"] == pytest.approx(0.03 / 1.07 * 100, rel=1e-3)


@pytest.mark.parametrize("step", [0, 1, 2])
@pytest.mark.parametrize("share, fails", [(1.021, True), (1.019, False), (0.979, True), (0.981, False)])
def test_vgs_on_bb_level_near_limit(tmp_path, step, share, fails):
    levels = [0.4, 0.6, 0.8]
    levels[step] *= share
    staircase(tmp_path, (1.10, 1.07, 1.05), levels=tuple(levels))
    if fails:
        assert "BB sits at" in refused("vgs_on", tmp_path)
    else:
        figures, _ = measured("vgs_on", tmp_path)
        assert figures[("bb_lo_v", "bb_dc_v", "bb_hi_v")[step]] == pytest.approx(levels[step], abs=1e-5)


@pytest.mark.parametrize("vbb, reason", [(None, "gives no .param vbb"), ("{0.6}", "not a plain number"),
                                         ("0.61", "BB sits at")])
def test_vgs_on_refuses_a_vbb_it_cannot_read_or_that_bb_misses(tmp_path, vbb, reason):
    staircase(tmp_path, (1.10, 1.07, 1.05), vbb=vbb)
    assert reason in refused("vgs_on", tmp_path)


def test_vgs_on_refuses_a_switch_that_never_turns_on(tmp_path):
    staircase(tmp_path, (-0.5, -0.6, -0.7))
    refused("vgs_on", tmp_path)


@pytest.mark.parametrize("resistor, reason", [("50k", "plain number"), ("-50", "-50 ohm"), ("", "value")])
def test_vgs_on_refuses_a_source_resistor_it_cannot_read(tmp_path, resistor, reason):
    staircase(tmp_path, (1.10, 1.07, 1.05), resistor=resistor)
    assert reason in refused("vgs_on", tmp_path)


def test_vgs_on_refuses_a_deck_without_source_resistor(tmp_path):
    staircase(tmp_path, (1.10, 1.07, 1.05))
    (tmp_path / "run.sp").unlink()
    assert "cannot read" in refused("vgs_on", tmp_path)


def test_vgs_on_refuses_a_charger_gate_that_is_not_pumped(tmp_path):
    staircase(tmp_path, (1.10, 1.07, 1.05), pumps=(0.75, -0.02, 0.71))
    assert "does not rise above VBBS" in refused("vgs_on", tmp_path)


def test_vgs_on_refuses_a_charger_gate_that_stays_up(tmp_path):
    staircase(tmp_path, (1.10, 1.07, 1.05))
    path = tmp_path / "vgs_on.dat"
    data = np.loadtxt(path, skiprows=1)
    data[:, 6] = data[:, 5] + 0.7
    np.savetxt(path, data, fmt="%.8e", header=path.read_text().splitlines()[0], comments="")
    assert "does not fall" in refused("vgs_on", tmp_path)


def test_vgs_on_refuses_current_against_vds(tmp_path):
    staircase(tmp_path, (1.10, 1.07, 1.05), rons=(4.0, -4.4, 4.9))
    assert "on-resistance" in refused("vgs_on", tmp_path)


# edges

@pytest.mark.parametrize("period", [1e-9, 2e-9])
def test_edges_trapezoid_matches_hand_calculation(tmp_path, period):
    trapezoid(tmp_path, rise=80e-12, fall=60e-12, period=period)
    figures, _ = measured("edges", tmp_path)
    assert figures["rise_ps"] == pytest.approx(80, rel=0.01)
    assert figures["fall_ps"] == pytest.approx(60, rel=0.01)
    assert figures["g_high_v"] == pytest.approx(1.85, abs=1e-4)
    assert figures["g_low_v"] == pytest.approx(0.05, abs=1e-4)
    assert figures["clk_rise_ps"] == pytest.approx(30, rel=0.01)
    assert figures["clk_fall_ps"] == pytest.approx(40, rel=0.01)
    assert figures["idd_ua"] == pytest.approx((0.1e-3 + 4e-3 * 50e-12 / period) * 1e6, rel=1e-3)


def test_edges_supply_current_of_the_wrong_sense_is_refused(tmp_path):
    trapezoid(tmp_path, rise=80e-12, fall=60e-12, base=-0.1e-3, peak=-4e-3)
    assert "supply is wired wrong" in refused("edges", tmp_path)


@pytest.mark.parametrize("clk_rise, clk_fall", [(25e-12, 45e-12), (45e-12, 25e-12)])
def test_edges_clk_rise_and_fall_apart(tmp_path, clk_rise, clk_fall):
    trapezoid(tmp_path, rise=80e-12, fall=60e-12, clk_rise=clk_rise, clk_fall=clk_fall)
    figures, _ = measured("edges", tmp_path)
    assert figures["clk_rise_ps"] == pytest.approx(clk_rise * 1e12, rel=0.01)
    assert figures["clk_fall_ps"] == pytest.approx(clk_fall * 1e12, rel=0.01)
    assert figures["rise_ps"] == pytest.approx(80, rel=0.01)


@pytest.mark.parametrize("period", [1e-9, 2e-9])
def test_edges_gate_that_falls_inside_the_last_quarter(tmp_path, period):
    # The gate starts down 40 ps before CK's mid level, so the last quarter of the on phase holds part of the fall.
    trapezoid(tmp_path, rise=80e-12, fall=60e-12, period=period, fall_lead=40e-12)
    figures, _ = measured("edges", tmp_path)
    assert figures["rise_ps"] == pytest.approx(80, rel=0.01)
    assert figures["fall_ps"] == pytest.approx(60, rel=0.01)
    assert figures["g_high_v"] == pytest.approx(1.85, abs=1e-4)


@pytest.mark.parametrize("rise, fails", [(115e-12, True), (108e-12, False)])
def test_edges_gate_without_a_plateau(tmp_path, rise, fails):
    # The ramp takes rise / 0.8 from CK's mid level, so on a 1 ns period a 10-90 % rise of 115 ps ends 18.75 ps
    # into the third quarter of the on phase and moves the gate by 13.0 % of its swing there, and one of 108 ps
    # by 7.4 %.
    trapezoid(tmp_path, rise=rise, fall=60e-12)
    if fails:
        assert "no plateau in the on phases" in refused("edges", tmp_path)
    else:
        figures, _ = measured("edges", tmp_path)
        assert figures["rise_ps"] == pytest.approx(108, rel=0.01)


@pytest.mark.parametrize("bb, fails", [(0.6 * 1.021, True), (0.6 * 1.019, False), (0.6 * 0.979, True),
                                      (0.6 * 0.981, False)])
def test_edges_bb_level_near_limit(tmp_path, bb, fails):
    trapezoid(tmp_path, rise=80e-12, fall=60e-12, bb=bb)
    if fails:
        assert "BB sits at" in refused("edges", tmp_path)
    else:
        figures, _ = measured("edges", tmp_path)
        assert figures["bb_dc_v"] == pytest.approx(bb, abs=1e-6)


@pytest.mark.parametrize("vbb, reason", [(None, "gives no .param vbb"), ("vdd/2", "not a plain number")])
def test_edges_refuses_a_vbb_it_cannot_read(tmp_path, vbb, reason):
    trapezoid(tmp_path, rise=80e-12, fall=60e-12, vbb=vbb)
    assert reason in refused("edges", tmp_path)


def test_edges_gate_leading_the_clock(tmp_path):
    # The gate passes 10 % 5 ps before CK's mid level. The low level then takes in 15 ps of the
    # ramp, which shortens both measured edges by about 0.6 %.
    trapezoid(tmp_path, rise=80e-12, fall=60e-12, lead=15e-12)
    figures, _ = measured("edges", tmp_path)
    assert figures["rise_ps"] == pytest.approx(80, rel=0.01)
    assert figures["fall_ps"] == pytest.approx(60, rel=0.01)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("duration", [102e-12, 98e-12])
def test_edges_near_limit(tmp_path, edge, duration):
    times = {"rise": 60e-12, "fall": 60e-12, edge: duration}
    trapezoid(tmp_path, **times)
    figures, _ = measured("edges", tmp_path)
    assert figures[f"{edge}_ps"] == pytest.approx(duration * 1e12, abs=0.2)
    assert (figures[f"{edge}_ps"] > 100) == (duration > 100e-12)


def test_edges_need_eight_edges(tmp_path):
    trapezoid(tmp_path, rise=80e-12, fall=60e-12, cycles=7)
    refused("edges", tmp_path)


# cbstep

@pytest.mark.parametrize("period, k_share, tau", [(1e-9, 0.85, 400e-12), (2e-9, 0.7, 900e-12)])
def test_cbstep_decay_matches_hand_calculation(tmp_path, period, k_share, tau):
    v_cb, ratio = decay(k_share, tau, period, first_error=-0.06)
    settling(tmp_path, k_share, v_cb, step_cycle=25, period=period)
    figures, _ = measured("cbstep", tmp_path)
    assert figures["tau_ps"] == pytest.approx(tau * 1e12, rel=0.01)
    assert figures["k_share"] == pytest.approx(k_share, rel=0.005)
    assert figures["t_off_ps"] == pytest.approx(0.75 * period * 1e12, rel=0.001)
    assert figures["step_mv"] == pytest.approx(100, rel=0.001)
    assert figures["err_pct"] == pytest.approx(0.06 * ratio ** 3 / 0.1 * 100, rel=0.01)


def test_cbstep_tau_with_an_error_that_stays(tmp_path):
    # The error decays with k and tau towards -0.5 mV instead of 0, as when C_B's shortfall depends on VBB.
    k_share, tau = 0.85, 400e-12
    v_cb, ratio = decay(k_share, tau, 1e-9, first_error=-0.012)
    v_cb = v_cb[:26] + [value - 0.0005 for value in v_cb[26:]]
    settling(tmp_path, k_share, v_cb, step_cycle=25)
    figures, _ = measured("cbstep", tmp_path)
    assert figures["tau_ps"] == pytest.approx(400, rel=0.01)
    assert figures["err_settled_pct"] == pytest.approx(0.5, rel=0.01)


def test_cbstep_leaves_out_tau_under_the_floor(tmp_path):
    v_cb, _ = decay(0.85, 100e-12, 1e-9, first_error=-0.06)
    settling(tmp_path, 0.85, v_cb, step_cycle=25)
    figures, notes = measured("cbstep", tmp_path)
    assert "tau_ps" not in figures and "err_pct" in figures
    assert "under 0.1 % of the step" in " ".join(notes)


@pytest.mark.parametrize("expected", [2.05, 1.95])
def test_cbstep_error_near_limit(tmp_path, expected):
    k_share, tau = 0.9, 2000e-12
    ratio = k_share * math.exp(-0.75e-9 / tau)
    v_cb, _ = decay(k_share, tau, 1e-9, first_error=-expected / 100 * 0.1 / ratio ** 3)
    settling(tmp_path, k_share, v_cb, step_cycle=25)
    figures, _ = measured("cbstep", tmp_path)
    assert figures["err_pct"] == pytest.approx(expected, abs=0.01)
    assert (figures["err_pct"] > 2) == (expected > 2)


def test_cbstep_settled_error_matches_hand_calculation(tmp_path):
    v_cb, ratio = decay(0.9, 2000e-12, 1e-9, first_error=-0.06)
    settling(tmp_path, 0.9, v_cb, step_cycle=25)
    figures, _ = measured("cbstep", tmp_path)
    assert figures["err_settled_pct"] == pytest.approx(0.06 * ratio ** 11 / 0.1 * 100, rel=0.01)
    assert figures["drift_before_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("share, fails", [(0.60, True), (0.975, True), (0.985, False)])
def test_cbstep_judges_the_share_of_the_step_taken(tmp_path, share, fails):
    # C_B follows only part of the step and holds there, as a charger that runs out of drive would.
    v_cb = [0.6] * 26 + [0.6 + share * 0.1] * 20
    settling(tmp_path, 0.85, v_cb, step_cycle=25)
    figures, _ = measured("cbstep", tmp_path)
    assert figures["err_pct"] == pytest.approx((1 - share) * 100, rel=1e-3)
    assert figures["err_settled_pct"] == pytest.approx((1 - share) * 100, rel=1e-3)
    assert (figures["err_pct"] > 2) == fails


def test_cbstep_level_before_the_step_is_averaged(tmp_path):
    # C_B alternates 2 mV about 0.6 V before the step and lands on 0.7 V after it.
    v_cb = [0.602 if cycle % 2 else 0.598 for cycle in range(26)] + [0.7] * 20
    settling(tmp_path, 0.85, v_cb, step_cycle=25)
    figures, _ = measured("cbstep", tmp_path)
    assert figures["err_pct"] == pytest.approx(0.0, abs=1e-3)
    assert abs(figures["drift_before_mv"]) == pytest.approx(4.0, abs=1e-3)


def test_cbstep_needs_12_cycles_after_the_step(tmp_path):
    v_cb, _ = decay(0.85, 400e-12, 1e-9, first_error=-0.06, following=11)
    settling(tmp_path, 0.85, v_cb, step_cycle=25)
    assert "12" in refused("cbstep", tmp_path)


def test_cbstep_needs_cycles_before_the_step(tmp_path):
    v_cb = [0.6] * 4 + [0.7] * 20
    settling(tmp_path, 0.85, v_cb, step_cycle=3)
    refused("cbstep", tmp_path)


def test_cbstep_leaves_out_tau_when_an_error_has_the_wrong_sign(tmp_path):
    v_cb, _ = decay(0.85, 400e-12, 1e-9, first_error=-0.06)
    v_cb[27] = 0.71
    settling(tmp_path, 0.85, v_cb, step_cycle=25)
    figures, notes = measured("cbstep", tmp_path)
    assert "tau_ps" not in figures and "err_pct" in figures
    assert "oppose" in " ".join(notes)


def test_cbstep_leaves_out_tau_when_the_ratio_is_above_k(tmp_path):
    v_cb = [0.6] * 26 + [0.7 - 0.06 * 0.95 ** n for n in range(45)]
    settling(tmp_path, 0.85, v_cb, step_cycle=25)
    figures, notes = measured("cbstep", tmp_path)
    assert "tau_ps" not in figures and "err_pct" in figures
    assert "below k" in " ".join(notes)


def test_cbstep_refuses_a_run_without_a_step(tmp_path):
    settling(tmp_path, 0.85, [0.6] * 70, step_cycle=25, step=0.0)
    refused("cbstep", tmp_path)


# input faults of the wrdata benches

def make_input(bench, folder):
    if bench == "vgs_on":
        staircase(folder, (1.10, 1.07, 1.05))
    elif bench == "edges":
        trapezoid(folder, rise=80e-12, fall=60e-12)
    else:
        settling(folder, 0.85, decay(0.85, 400e-12, 1e-9, first_error=-0.06)[0], step_cycle=25)
    return folder / f"{bench}.dat"


@pytest.mark.parametrize("bench", ["vgs_on", "edges", "cbstep"])
def test_missing_file(tmp_path, bench):
    make_input(bench, tmp_path).unlink()
    assert "cannot read" in refused(bench, tmp_path)


@pytest.mark.parametrize("bench", ["vgs_on", "edges", "cbstep"])
def test_garbled_row(tmp_path, bench):
    path = make_input(bench, tmp_path)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "not a row of numbers" in refused(bench, tmp_path)


@pytest.mark.parametrize("bench", ["vgs_on", "edges", "cbstep"])
def test_short_row(tmp_path, bench):
    path = make_input(bench, tmp_path)
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert "fields" in refused(bench, tmp_path)


@pytest.mark.parametrize("bench", ["vgs_on", "edges", "cbstep"])
def test_header_with_wrong_column_count(tmp_path, bench):
    path = make_input(bench, tmp_path)
    lines = path.read_text().splitlines()
    lines[0] += " v(extra)"
    path.write_text("\n".join(lines) + "\n")
    assert "header" in refused(bench, tmp_path)


def test_folder_from_environment(tmp_path):
    trapezoid(tmp_path, rise=80e-12, fall=60e-12)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "anapathsizer.measure.edges"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0
    assert "rise_ps = " in result.stdout


def test_no_folder_at_all(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "anapathsizer.measure.edges"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# stress

STRESS_CELLS = """* synthetic cell, the second device written as an extracted line
.subckt dut P1 P2 P3 P4 VSS
XMA P1 P2 Inner VSS sg13_lv_nmos w=1u l=0.13u ng=1
R1 Inner VSS 1k
M0 a_120_33# P4 P3 VSS sg13_lv_pmos w=2u
+ l=0.13u
.ends dut
"""
STRESS_DECK = """synthetic stress deck
.include cells.spice
xdut top1 top2 top3 top4 0 dut
.end
"""
STRESS_NETS = {"XMA": ("top1", "top2", "xdut.inner"), "M0": ("xdut.a_120_33#", "top4", "top3")}
PAIR_TERMINALS = {"vgs": (1, 2), "vgd": (1, 0), "vds": (0, 2)}


def write_raw(path, time, voltages, title="synthetic"):
    names = ["time"] + list(voltages)
    header = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:",
              "\t0\ttime\ttime"]
    header += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(voltages, start=1)]
    values = np.column_stack([time] + list(voltages.values())).astype("<f8")
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\nBinary:\n").encode())
        stream.write(values.tobytes())


def stress_case(folder, bumps):
    """Every net at 0.3 V, with triangular bumps (net, height, peak time) added."""
    (folder / "cells.spice").write_text(STRESS_CELLS)
    (folder / "run.sp").write_text(STRESS_DECK)
    time = np.linspace(0, 10e-9, 1001)
    voltages = {net: np.full_like(time, 0.3) for nets in STRESS_NETS.values() for net in nets}
    for net, height, peak in bumps:
        voltages[net] = voltages[net] + height * np.clip(1 - np.abs(time - peak) / 1e-9, 0, None)
    write_raw(folder / "stress.raw", time, voltages)
    return time, voltages


def pair_bumps(device, pair, total, peak):
    """Raises one terminal of the pair by 0.6 total and lowers the other by 0.4 total, so the pair is the device's worst."""
    first, second = PAIR_TERMINALS[pair]
    nets = STRESS_NETS[device]
    return [(nets[first], 0.6 * total, peak), (nets[second], -0.4 * total, peak)]


@pytest.mark.parametrize("device, other", [("XMA", "M0"), ("M0", "XMA")])
@pytest.mark.parametrize("pair", ["vgs", "vgd", "vds"])
def test_stress_names_the_worst_device_and_pair(tmp_path, device, other, pair):
    runner_up = {"vgs": "vds", "vgd": "vgs", "vds": "vgd"}[pair]
    stress_case(tmp_path, pair_bumps(device, pair, 1.25, 4e-9) + pair_bumps(other, runner_up, 1.2, 6e-9))
    figures, notes = measured("stress", tmp_path)
    assert figures["max_v"] == pytest.approx(1.25, abs=1e-9)
    drain, gate, source = STRESS_NETS[device]
    assert notes == [f"worst pair: {device} {pair} 1.250 V at 4.000 ns",
                     f"worst device: {device} d={drain} g={gate} s={source}"]


@pytest.mark.parametrize("total", [1.325, 1.315])
def test_stress_near_limit(tmp_path, total):
    stress_case(tmp_path, pair_bumps("M0", "vds", total, 5e-9))
    figures, _ = measured("stress", tmp_path)
    assert figures["max_v"] == pytest.approx(total, abs=1e-9)
    assert (figures["max_v"] > 1.32) == (total > 1.32)


def test_stress_ground_and_nested_subcircuit(tmp_path):
    (tmp_path / "cells.spice").write_text(""".subckt leaf D G S
XN D G S 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf
.subckt top A B
x1 A mid 0 leaf
x2 mid B A leaf
.ends top
""")
    (tmp_path / "run.sp").write_text("nested\nxdut a b top\n.end\n")
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "stress.raw", time, {"a": np.full_like(time, 0.2), "b": np.full_like(time, 0.1),
                                              "xdut.mid": np.full_like(time, 1.1)})
    figures, notes = measured("stress", tmp_path)
    assert figures["max_v"] == pytest.approx(1.1)
    assert notes == ["worst pair: x1.XN vgs 1.100 V at 0.000 ns", "worst device: x1.XN d=a g=xdut.mid s=0"]


def test_stress_net_without_vector(tmp_path):
    time, voltages = stress_case(tmp_path, [])
    del voltages["xdut.inner"]
    write_raw(tmp_path / "stress.raw", time, voltages)
    assert "xdut.inner" in refused("stress", tmp_path)


def test_stress_without_mos(tmp_path):
    stress_case(tmp_path, [])
    (tmp_path / "cells.spice").write_text(".subckt dut P1 P2 P3 P4 VSS\nR1 P1 P2 1k\n.ends dut\n")
    assert "no MOS" in refused("stress", tmp_path)


@pytest.mark.parametrize("fault", ["cut", "count", "text", "missing", "no_netlist", "no_instance"])
def test_stress_refuses_bad_input(tmp_path, fault):
    stress_case(tmp_path, [])
    raw = tmp_path / "stress.raw"
    if fault == "cut":
        raw.write_bytes(raw.read_bytes()[:-8])
    elif fault == "count":
        raw.write_bytes(re.sub(rb"No. Variables: (\d+)", lambda match: b"No. Variables: %d" % (int(match.group(1)) + 1),
                               raw.read_bytes(), count=1))
    elif fault == "text":
        raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nValues:\n 0 0 0\n")
    elif fault == "missing":
        raw.unlink()
    elif fault == "no_netlist":
        (tmp_path / "cells.spice").unlink()
    else:
        (tmp_path / "run.sp").write_text("no dut\n.end\n")
    refused("stress", tmp_path)


def kit_case(folder, case, names):
    """Copies a case's decks and the kit's .spiceinit into folder; returns a runner of ngspice there."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    for name in names:
        shutil.copy(CASES / case / name, folder)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    def simulate(deck):
        result = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
        return result.stdout
    return simulate


def test_stress_on_an_ngspice_run(tmp_path):
    # Drain of XM2 is DRN + 0.25 V, so its VDS peaks at 1.05 + 0.25 V when the PWL source peaks at 2 ns.
    simulate = kit_case(tmp_path, "stress_raw", ("run.sp", "cells.spice"))
    output = simulate("run.sp")
    assert (tmp_path / "stress.raw").exists(), output

    figures, notes = measured("stress", tmp_path)
    assert figures["max_v"] == pytest.approx(1.30, abs=1e-3)
    assert notes == ["worst pair: XM2 vds 1.300 V at 2.000 ns", "worst device: XM2 d=xdut.inner g=gate s=0"]


def test_vgs_on_ron_against_a_dc_run(tmp_path):
    # A lone 250 um switch is driven like M0, its gate held 0.95 V above BB while CK is high. Its on-resistance
    # from the vgs_on script must agree with a DC operating point of the same device at the same VGS and VSB.
    simulate = kit_case(tmp_path, "ron_switch", ("run.sp", "dc.sp"))
    simulate("run.sp")
    figures, _ = measured("vgs_on", tmp_path)

    (tmp_path / "level.spice").write_text(f".param vsb={figures['bb_dc_v']:.6f}\n")
    output = simulate("dc.sp")
    printed = re.search(r"^5m/\(-i\(vd\)\) = (\S+)$", output, re.MULTILINE)
    assert printed, output
    assert figures["ron_mid_ohm"] == pytest.approx(float(printed.group(1)), rel=0.1)


@pytest.mark.parametrize("share, fails", [(1.0, False), (0.60, True)])
def test_cbstep_on_an_extracted_run_edited_to_take_part_of_the_step(tmp_path, share, fails):
    # tests/cases/cbstep/ss_hot.dat is the output of the cbstep testbench at ss_hot on the extracted cell of
    # commit 8006a2d, run by signoff sim with the 10 ps maximum step that the deck had before its halving
    # check. Taking away (1 - share) of the VBBS step from BOOST after the step leaves C_B following only
    # share of it.
    data = np.loadtxt(CASES / "cbstep" / "ss_hot.dat", skiprows=1)
    before = data[data[:, 0] < 8e-9, 3].mean()
    data[:, 2] -= (1 - share) * (data[:, 3] - before)
    np.savetxt(tmp_path / "cbstep.dat", data, fmt="%.9g", header="time v(xdut.ck) v(xdut.boost) v(bb) v(xdut.a)",
               comments="")
    figures, _ = measured("cbstep", tmp_path)
    assert (figures["err_pct"] > 2) == fails
    if fails:
        assert figures["err_pct"] == pytest.approx(40.8, abs=0.5)


def test_edges_supply_current_against_c_v_f(tmp_path):
    # A kit inverter charges 1 pF to 1.2 V once in each 2 ns period, so C V f = 600 uA. The stage's own drain
    # capacitance and its crossover current add a little (651 uA when the case was written).
    simulate = kit_case(tmp_path, "supply_load", ("run.sp",))
    simulate("run.sp")
    figures, _ = measured("edges", tmp_path)
    assert 600 <= figures["idd_ua"] <= 1.15 * 600
