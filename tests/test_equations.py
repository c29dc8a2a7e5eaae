"""The sizing equations against hand calculations, and the table reader on good, garbled and short tables."""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer import equations as eq  # noqa: E402


def table_data(**changes):
    data = {
        "chip": "sg13g2", "kit": "ihp-sg13g2", "corner": "tt", "process": "tt", "vdd": 1.2, "temp": 27,
        "ron": {device: {"vgs": [0.6, 1.2], "vbs": [-0.6, 0.0], "ohm_um": [[3000.0, 1500.0], [2000.0, 1000.0]]}
                for device in ("nmos", "pmos")},
        "cap": {device: {"cgg_on_ff_per_um": 1.7, "cgg_off_ff_per_um": 0.9, "cj0_ff_per_um": 0.4,
                         "cj_half_ff_per_um": 0.3} for device in ("nmos", "pmos")},
        "gmid": {device: {"l_um": [0.13, 0.26, 0.52], "vgs": [0.0, 1.2], "gm_id": [[20, 5]] * 3,
                          "id_w": [[1e-9, 5e-4]] * 3, "gds_w": [[1e-9, 1e-5]] * 3} for device in ("nmos", "pmos")},
        "mim_ff_per_um2": 1.5,
    }
    data.update(changes)
    return data


def write(tmp_path, data):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(data))
    return path


def test_vgs_on_by_hand():
    k = eq.sharing_ratio(4.0, 0.5, 0.5)
    assert k == pytest.approx(0.8)
    assert eq.vgs_on(k, 1.2, 0.6) == pytest.approx(0.8 * 1.2 - 0.2 * 0.6)
    # VGS_on moves by (1 - k) of a VBB step, against its value at VBB
    assert eq.vgs_on_deviation(k, 1.2, 0.6, 0.2) == pytest.approx(0.2 * 0.2 / 0.84)


@pytest.mark.parametrize("k, tau", [(0.85, 400e-12), (0.7, 900e-12)])
def test_tau_comes_back_from_a_decay_of_known_k_and_tau(k, tau):
    t_off = 0.75e-9
    errors = [0.06 * eq.settling_ratio(k, t_off, tau) ** n for n in range(5)]
    fitted = eq.tau_from_ratio(errors[2] / errors[1], k, t_off)
    assert fitted == pytest.approx(tau, rel=0.01)


def test_a_ratio_above_k_has_no_tau():
    with pytest.raises(ValueError):
        eq.tau_from_ratio(0.9, 0.8, 0.75e-9)


def test_bandwidth_of_an_ideal_four_path_filter():
    # D = 1/4, no parasitic conductance: 1 / (2 pi N R C)
    assert eq.bandwidth(0.25, 50, 0, 1e9, 0, 16e-12) == pytest.approx(1 / (2 * math.pi * 4 * 50 * 16e-12))


def test_edges_shorten_the_window():
    assert eq.conduction_window(0.25, 1e-9, 90e-12, 90e-12) == pytest.approx(0.205)
    with pytest.raises(ValueError):
        eq.conduction_window(0.25, 1e-9, 600e-12, 600e-12)


def test_centred_c_bb_puts_the_product_at_the_target():
    slow, fast = (0.004, 1.1, 5e-12), (0.005, 0.9, 4e-12)
    product = 42.5e6 * 57.5e6
    c = eq.centred_c_bb(slow, fast, product)
    bandwidths = [g / (2 * math.pi * (m * c + x)) for g, m, x in (slow, fast)]
    assert bandwidths[0] * bandwidths[1] == pytest.approx(product, rel=1e-9)


def test_edge_time_of_an_rc():
    assert eq.edge_time(100, 1e-12) == pytest.approx(2.197e-10, rel=1e-3)


def test_por_trip_by_hand():
    assert eq.por_trip(0.5, 1.0, 1.0) == pytest.approx(1.0)


def test_table_interpolates_in_both_directions(tmp_path):
    tables = eq.Tables.read(write(tmp_path, table_data()))
    assert tables.ron_w("nmos", 0.9, 0.0) == pytest.approx(1500.0)
    assert tables.ron_w("nmos", 1.2, -0.3) == pytest.approx(1250.0)
    assert tables.id_w("nmos", 0.6) == pytest.approx(2.5e-4, rel=1e-3)


@pytest.mark.parametrize("vgs, vbs", [(1.3, 0.0), (0.5, 0.0), (1.0, -0.7), (1.0, 0.1)])
def test_a_point_outside_the_table_is_refused(tmp_path, vgs, vbs):
    tables = eq.Tables.read(write(tmp_path, table_data()))
    with pytest.raises(eq.TableError, match="outside"):
        tables.ron_w("nmos", vgs, vbs)


@pytest.mark.parametrize("change", [
    {"mim_ff_per_um2": -1.5},
    {"ron": {"nmos": {"vgs": [0.6, 1.2], "vbs": [0.0], "ohm_um": [[1.0, 2.0], [3.0, 4.0]]}}},
    {"cap": {}},
])
def test_a_garbled_table_is_refused(tmp_path, change):
    with pytest.raises(eq.TableError):
        eq.Tables.read(write(tmp_path, table_data(**change)))


def test_a_missing_or_unreadable_table_is_refused(tmp_path):
    with pytest.raises(eq.TableError):
        eq.Tables.read(tmp_path / "absent.json")
    (tmp_path / "tt.json").write_text("{")
    with pytest.raises(eq.TableError):
        eq.Tables.read(tmp_path / "tt.json")
