"""The divider testbench's measurement on made-up runs whose figures follow from a hand calculation."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import record  # noqa: E402
from anapathsizer.measure import divider  # noqa: E402
from anapathsizer.measure.waveforms import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 1e-9           # LO
CLOCK = PERIOD / 2      # CK2X
EDGE = 20e-12           # 0-100 %, so 10-90 % is 16 ps
STEP = 5e-12
RAMP = 10e-9
ASSERTION = 27e-9
STOP = 28.5e-9
CURRENT = 1e-3


def trapezoid(t, rise, fall):
    return VDD * (np.clip((t - rise) / EDGE + 0.5, 0, 1) - np.clip((t - fall) / EDGE + 0.5, 0, 1))


def train(release, widths=(240e-12,) * 4, shifts=(0,) * 4):
    """[rise, fall, phase] of an ideal train from the CK2X rise two periods after the release."""
    first = (math.floor(release / CLOCK) + 4) * CLOCK + 100e-12
    pulses = []
    for index in range(200):
        phase = index % 4
        rise = first + index * PERIOD / 4 + shifts[phase]
        if rise + widths[phase] > ASSERTION - 50e-12:
            break
        pulses.append([rise, rise + widths[phase], phase])
    return pulses


def write(path, release, pulses, stop=STOP, clock_phase=0.0):
    t = np.arange(0, stop + STEP / 2, STEP)
    vdd = VDD * np.clip(t / RAMP, 0, 1)
    rstn = trapezoid(t, release, ASSERTION) if release is not None else np.zeros_like(t)
    ck2x = sum(trapezoid(t, start, start + CLOCK / 2) for start in np.arange(clock_phase, stop, CLOCK))
    phases = [np.zeros_like(t) for _ in range(4)]
    for rise, fall, phase in pulses:
        phases[phase] += trapezoid(t, rise, fall)
    current = np.full_like(t, -CURRENT)
    table = np.column_stack([t, vdd, rstn, ck2x, *phases, current])
    lines = [" ".join(divider.COLUMNS)] + [" ".join(f"{value:.6e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def release_time(index):
    return 12.005e-9 + index * CLOCK / divider.RELEASES


def folder(tmp_path, change=None):
    """One run for each release, spread evenly over a CK2X period; change(index, pulses) edits a run's pulse train."""
    for index in range(divider.RELEASES):
        pulses = train(release_time(index))
        if change:
            change(index, pulses)
        write(tmp_path / f"divider_{index}.dat", release_time(index), pulses)
    return tmp_path


def figures(path):
    return dict(divider.measure(path))


def test_clean_runs(tmp_path):
    found = figures(folder(tmp_path))
    assert found["phase_errors"] == 0
    assert found["first_phase"] == 0
    assert found["duty_min_pct"] == pytest.approx(24, abs=0.01)
    assert found["duty_max_pct"] == pytest.approx(24, abs=0.01)
    assert found["overlap_ps"] == pytest.approx(0, abs=0.01)
    assert found["skew_ps"] == pytest.approx(0, abs=0.01)
    assert found["edge_ps"] == pytest.approx(16, abs=0.01)
    assert found["reset_high_v"] == pytest.approx(0, abs=1e-9)
    assert found["idd_ua"] == pytest.approx(1000)


def test_hand_calculation(tmp_path):
    # P1 260 ps wide and rising 250 ps after P0, so P1 and P2 are both high for 10 ps, and P2 5 ps late
    def change(index, pulses):
        pulses[:] = train(release_time(index), widths=(240e-12, 260e-12, 240e-12, 240e-12), shifts=(0, 0, 5e-12, 0))

    found = figures(folder(tmp_path, change))
    assert found["duty_max_pct"] == pytest.approx(26.0, abs=0.01)
    assert found["duty_min_pct"] == pytest.approx(24.0, abs=0.01)
    assert found["overlap_ps"] == pytest.approx(5.0, abs=0.01)     # P1 falls at 510 ps, P2 rises at 505 ps
    assert found["skew_ps"] == pytest.approx(5.0, abs=0.01)
    assert found["phase_errors"] == 0


def test_one_pulse_missing(tmp_path):
    def change(index, pulses):
        if index == 3:
            del pulses[9]

    assert figures(folder(tmp_path, change))["phase_errors"] == 1


def test_two_phases_swapped(tmp_path):
    def change(index, pulses):
        if index == 2:
            pulses[5][2], pulses[6][2] = pulses[6][2], pulses[5][2]

    assert figures(folder(tmp_path, change))["phase_errors"] == 2


def test_first_pulse_not_on_p0(tmp_path):
    def change(index, pulses):
        if index == 2:
            del pulses[:2]

    found = figures(folder(tmp_path, change))
    assert found["first_phase"] == 2
    assert found["phase_errors"] == 4 * divider.COUNTED + 1


def test_phase_high_in_reset(tmp_path):
    def change(index, pulses):
        if index == 3:
            pulses.insert(0, [11e-9, 11.2e-9, 2])

    found = figures(folder(tmp_path, change))
    assert found["reset_high_v"] == pytest.approx(VDD)
    assert found["reset_hold_vdd_v"] == pytest.approx(VDD)


def test_a_pulse_just_inside_its_slot(tmp_path):
    # slots reach 125 ps either side of their centre
    def shifted(by):
        def change(index, pulses):
            if index == 0:
                pulses[6][0] += by
                pulses[6][1] += by
        return change

    assert figures(folder(tmp_path, shifted(120e-12)))["phase_errors"] == 0
    assert figures(folder(tmp_path, shifted(130e-12)))["phase_errors"] == 2


@pytest.mark.parametrize("worse", [1, 3])
def test_worst_release_counts_in_either_order(tmp_path, worse):
    def change(index, pulses):
        if index == worse:
            del pulses[9:11]
        elif index in (1, 3):
            del pulses[9]

    assert figures(folder(tmp_path, change))["phase_errors"] == 2


@pytest.mark.parametrize("wide", [0, 3])
def test_least_and_greatest_duty_in_either_order(tmp_path, wide):
    def change(index, pulses):
        if index == wide:
            pulses[:] = train(release_time(index), widths=(240e-12, 240e-12, 245e-12, 240e-12))
        elif index == 3 - wide:
            pulses[:] = train(release_time(index), widths=(240e-12, 235e-12, 240e-12, 240e-12))

    found = figures(folder(tmp_path, change))
    assert found["duty_max_pct"] == pytest.approx(24.5, abs=0.01)
    assert found["duty_min_pct"] == pytest.approx(23.5, abs=0.01)


def test_no_release_fails(tmp_path):
    folder(tmp_path)
    write(tmp_path / "divider_2.dat", None, [])
    with pytest.raises(MeasureError, match="never released"):
        divider.measure(tmp_path)


def test_no_pulse_after_release_fails(tmp_path):
    folder(tmp_path)
    write(tmp_path / "divider_2.dat", release_time(2), [])
    with pytest.raises(MeasureError, match="no pulse.*33 phase errors"):
        divider.measure(tmp_path)


def test_releases_at_one_phase_fail(tmp_path):
    for index in range(divider.RELEASES):
        write(tmp_path / f"divider_{index}.dat", release_time(0), train(release_time(0)))
    with pytest.raises(MeasureError, match="untried"):
        divider.measure(tmp_path)


def test_missing_file_fails(tmp_path, capsys):
    folder(tmp_path)
    (tmp_path / "divider_3.dat").unlink()
    assert divider.main([str(tmp_path)]) == 1
    assert "divider_3.dat" in capsys.readouterr().err


def test_cut_short_file_fails(tmp_path):
    folder(tmp_path)
    path = tmp_path / "divider_2.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 3 // 4]) + "\n")
    with pytest.raises(MeasureError, match="cut short"):
        divider.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    folder(tmp_path)
    path = tmp_path / "divider_1.dat"
    lines = path.read_text().splitlines()
    lines[100] = "ngspice stopped"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="divider_1.dat line 101"):
        divider.measure(tmp_path)


def test_the_testbench_loads_each_phase_with_bootsw_first_stage():
    sized = record.read(ROOT / "sizing" / "sg13g2.json").cell("bootsw")
    wanted = {kind: (device.w, device.ng) for kind, device in (("n", sized.device("MI1N")), ("p", sized.device("MI1P")))}
    loads = [line.split() for line in (ROOT / "benches" / "sg13g2" / "divider.sp").read_text().splitlines()
             if line.startswith("xl")]
    assert len(loads) == 8
    for words in loads:
        values = dict(word.split("=") for word in words if "=" in word)
        assert (float(values["w"].rstrip("u")), int(values["ng"])) == wanted[words[0][-1]], words[0]
