"""Wiring capacitance of named nets, on small extracted netlists whose sums the tests spell out."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anapathsizer.measure import nets  # noqa: E402
from anapathsizer.measure.waveforms import MeasureError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "nets"
PATHS = CASE / "paths.spice"


def femto(totals):
    return {name: value * 1e15 for name, value in totals.items()}


def edited(tmp_path, old, new):
    text = PATHS.read_text()
    assert old in text
    path = tmp_path / "paths.spice"
    path.write_text(text.replace(old, new))
    return path


def test_hand_sums():
    found = femto(nets.wiring(PATHS, ["BB", "BBI_P", "RF", "VSS", "g", "pa"]))

    # BB: Cw0 1.5, Cw1 0.2 between two of its own pieces, Cw2 3 and Cw3 7 to RF, Cw5 0.4 to BBI_P
    assert found["BB"] == pytest.approx(12.1)
    # BBI_P: Cw4 11, Cw5 0.4, Cw8 0.05; none of BB's pieces, whose name begins its own
    assert found["BBI_P"] == pytest.approx(11.45)
    # RF: Cw2 3 with BB named first, Cw3 7 with RF named first, Cw6 2.5
    assert found["RF"] == pytest.approx(12.5)
    assert found["VSS"] == pytest.approx(12.5)
    # g across a labelled piece and an unlabelled one (a_120_n340)
    assert found["g"] == pytest.approx(2.6)
    assert found["pa"] == pytest.approx(0.05)


@pytest.mark.parametrize("first, second", [("3e-15", "7e-15"), ("7e-15", "3e-15")])
def test_unequal_couplings_in_either_order(tmp_path, first, second):
    path = edited(tmp_path, "Cw2 BB__label1xn2 RF__label0xt1 3e-15\nCw3 RF__label0xt4 BB__label1xt7 7e-15",
                  f"Cw2 BB__label1xn2 RF__label0xt1 {first}\nCw3 RF__label0xt4 BB__label1xt7 {second}")
    found = femto(nets.wiring(path, ["RF", "BB"]))
    assert found["RF"] == pytest.approx(12.5)
    assert found["BB"] == pytest.approx(12.1)


def test_a_capacitor_between_two_pieces_of_one_net_counts_once(tmp_path):
    path = edited(tmp_path, "Cw1 BB__label1xt3 BB__label1xn2 2e-16", "Cw1 BB__label1xt3 BB__label1xn2 9e-16")
    assert femto(nets.wiring(path, ["BB"]))["BB"] == pytest.approx(12.8)


def test_nets_are_named_in_any_case():
    assert nets.wiring(PATHS, ["rf", "bbi_p"]) == pytest.approx({"rf": 12.5e-15, "bbi_p": 11.45e-15})


def test_a_net_with_nodes_and_no_capacitor_is_zero():
    assert nets.wiring(PATHS, ["VDD"]) == {"VDD": 0.0}


def test_spice_scale_letters(tmp_path):
    path = edited(tmp_path, "Cw4 BBI_P__label2xt1 VSS 1.1e-14", "Cw4 BBI_P__label2xt1 VSS 0.011p")
    assert femto(nets.wiring(path, ["BBI_P"]))["BBI_P"] == pytest.approx(11.45)


def test_a_net_with_no_node_fails():
    with pytest.raises(MeasureError, match="has no node of net BBQ_P"):
        nets.wiring(PATHS, ["RF", "BBQ_P"])


def test_a_garbled_capacitor_fails():
    with pytest.raises(MeasureError, match="line 4: cannot read the capacitor 'Cw1 RF__label0xt1 BB__label1xt3 3e-'"):
        nets.wiring(CASE / "garbled.spice", ["RF"])


@pytest.mark.parametrize("old, new", [
    ("Cw4 BBI_P__label2xt1 VSS 1.1e-14", "Cw4 BBI_P__label2xt1 VSS"),
    ("Cw4 BBI_P__label2xt1 VSS 1.1e-14", "Cw4 BBI_P__label2xt1 VSS -1.1e-14"),
    ("Cw4 BBI_P__label2xt1 VSS 1.1e-14", "Cw4 BBI_P__label2xt1 VSS c=1.1e-14"),
    ("Cw4 BBI_P__label2xt1 VSS 1.1e-14", "Cw4 BBI_P__label2xt1 VSS nan"),
])
def test_a_capacitor_without_a_value_fails(tmp_path, old, new):
    with pytest.raises(MeasureError, match="cannot read the capacitor 'Cw4"):
        nets.wiring(edited(tmp_path, old, new), ["RF"])


def test_a_piece_of_unknown_form_fails(tmp_path):
    path = edited(tmp_path, "Cw6 g__label4xt2 RF__label0xt1", "Cw6 g__label4xt2 RF__via7")
    with pytest.raises(MeasureError, match="node RF__via7 is neither"):
        nets.wiring(path, ["RF"])


def test_a_file_with_no_subckt_fails():
    with pytest.raises(MeasureError, match="no_subckt.spice holds no .subckt"):
        nets.wiring(CASE / "no_subckt.spice", ["RF"])


def test_a_second_subckt_fails(tmp_path):
    path = tmp_path / "twice.spice"
    path.write_text(PATHS.read_text() + PATHS.read_text())
    with pytest.raises(MeasureError, match="a second .subckt"):
        nets.wiring(path, ["RF"])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        nets.wiring(tmp_path / "gone.spice", ["RF"])


def test_command_prints_each_net(capsys):
    assert nets.main([str(PATHS), "RF", "BBI_P"]) == 0
    assert capsys.readouterr().out.splitlines() == ["c_rf_ff = 12.500000", "c_bbi_p_ff = 11.450000"]


@pytest.mark.parametrize("arguments, status", [
    ([str(CASE / "gone.spice"), "RF"], 1),
    ([str(PATHS), "LO"], 1),
    ([str(CASE / "garbled.spice"), "RF"], 1),
    ([str(CASE / "no_subckt.spice"), "RF"], 1),
    ([str(PATHS)], 2),
])
def test_command_fails_in_one_line(capsys, arguments, status):
    assert nets.main(arguments) == status
    printed = capsys.readouterr()
    assert printed.out == ""
    assert len(printed.err.splitlines()) == 1
