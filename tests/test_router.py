"""The grid router on both kits' rule tables: failures, repeatability, clearances and matched lengths."""

import dataclasses
import math
import os
import subprocess
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from anapathsizer.layout.router import RouteError, Router, Rules, check  # noqa: E402
from anapathsizer.layout.sg13g2 import routing as sg13g2_routing, tech as sg13g2_tech  # noqa: E402
from anapathsizer.layout.sky130 import routing as sky130_routing, tech as sky130_tech  # noqa: E402

KITS = {"sg13g2": (sg13g2_routing.RULES, sg13g2_tech), "sky130": (sky130_routing.RULES, sky130_tech)}
DBU = 0.001
PHASES = ["P0", "P1", "P2", "P3"]


def area(router, left, bottom, right, top):
    """A blockage over grid points left to right and bottom to top, reaching 0.3 pitch beyond them.

    The next points out are then closer to it than a pad and the metal space, on both kits, so that they
    must be closed too.
    """
    margin = router.rules.snap(0.3 * router.rules.pitch)
    return (router.x(left) - margin, router.y(bottom) - margin, router.x(right) + margin, router.y(top) + margin)


def scene(rules):
    """Five nets on a 24 by 16 grid around blockages on each metal and on both."""
    vertical, horizontal = rules.vertical, rules.horizontal
    router = Router(rules, (1.0, 2.0), 24, 16)
    router.block(area(router, 7, 4, 10, 7), vertical)
    router.block(area(router, 14, 9, 16, 11))
    router.block(area(router, 3, 10, 5, 12), horizontal)
    nets = {
        "A": [(vertical, 0, 0), (vertical, 23, 15), (horizontal, 12, 0)],
        "B": [(horizontal, 0, 15), (horizontal, 23, 1)],
        "C": [(vertical, 8, 1), (vertical, 8, 14)],
        "D": [(horizontal, 0, 8), (horizontal, 23, 10), (vertical, 12, 13)],
        "E": [(vertical, 2, 3), (horizontal, 20, 5)],
    }
    for net, terminals in nets.items():
        router.reserve(net, terminals)
    for net in nets:
        router.route(net)
    return router, nets


def listed():
    """Every rectangle of both kits' scenes, in order, as plain numbers."""
    found = []
    for kit, (rules, _) in KITS.items():
        router, nets = scene(rules)
        for net in nets:
            for layer, boxes in router.shapes(net).items():
                found += [(kit, net, layer, (box.left, box.bottom, box.right, box.top)) for box in boxes]
    return found


def gap(first, second):
    across = max(0.0, second.left - first.right, first.left - second.right)
    along = max(0.0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(across, along)


def islands(router, net):
    """How many pieces of the net's metal stay apart once the cuts join them (1 when the net is whole)."""
    rules = router.rules
    shapes = router.shapes(net)
    pieces = []
    for metal in (rules.vertical, rules.horizontal):
        region = db.Region()
        for box in shapes[metal]:
            region.insert(box.to_itype(DBU))
        pieces += [(metal, polygon) for polygon in region.merged().each()]
    group = list(range(len(pieces)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for cut in shapes[rules.cut]:
        touching = [index for index, (_, polygon) in enumerate(pieces) if polygon.touches(cut.to_itype(DBU))]
        assert {metal for index, (metal, _) in enumerate(pieces) if index in touching} == {rules.vertical,
                                                                                          rules.horizontal}
        for index in touching[1:]:
            group[root(index)] = root(touching[0])

    # each terminal on the net's metal of its layer
    for layer, column, row in router.terminals[net]:
        point = db.DPoint(router.x(column), router.y(row)).to_itype(DBU)
        assert any(metal == router.names[layer] and polygon.inside(point) for metal, polygon in pieces), \
            (net, layer, column, row)
    return len({root(index) for index in range(len(pieces))})


def assert_clear(router, nets, tech):
    """Every net keeps the spacing rule to the blockages and to every other net, and the drawn layers are clean."""
    rules = router.rules
    spaces = {metal: tech.METAL_RULES[metal][1] for metal in (rules.vertical, rules.horizontal)}
    spaces[rules.cut] = tech.CUTS[rules.cut][3]
    shapes = {net: router.shapes(net) for net in nets}
    for net in nets:
        for layer, blockage in router.blockages:
            for box in shapes[net][layer]:
                assert gap(box, blockage) >= spaces[layer] - 1e-6, (net, layer, box, blockage)
        for other in nets:
            if other == net:
                continue
            for layer, space in spaces.items():
                for box in shapes[net][layer]:
                    for neighbour in shapes[other][layer]:
                        assert gap(box, neighbour) >= space - 1e-6, (net, other, layer, box, neighbour)
        assert islands(router, net) == 1, net

    # the drawn cell against width, space and via enclosure
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("routed")
    router.draw(cell, layout)
    regions = {name: db.Region(cell.begin_shapes_rec(layout.layer(*layer))) for name, layer in rules.layers.items()}
    cuts = regions[rules.cut]
    for metal in (rules.vertical, rules.horizontal):
        width, space = tech.METAL_RULES[metal]
        assert regions[metal].width_check(round(width / DBU)).count() == 0, metal
        assert regions[metal].space_check(round(space / DBU)).count() == 0, metal
        assert cuts.not_inside(regions[metal]).count() == 0, metal
        assert regions[metal].enclosing_check(cuts, round(tech.CUTS[rules.cut][5] / DBU)).count() == 0, metal
    assert cuts.space_check(round(spaces[rules.cut] / DBU)).count() == 0


def test_walled_in_net_fails_with_its_name():
    rules = sg13g2_routing.RULES
    router = Router(rules, (0, 0), 12, 8)
    router.block(area(router, 5, 0, 6, 7))
    with pytest.raises(RouteError, match=r"^P0: no free path"):
        router.route("P0", [(rules.vertical, 1, 1), (rules.horizontal, 10, 6)])

    # the failed net claims nothing beyond its terminals
    assert router.route("P1", [(rules.vertical, 1, 2), (rules.vertical, 1, 5)]) == 3 * rules.pitch


def test_same_input_gives_same_shapes():
    first = listed()
    assert first == listed()

    # again in fresh interpreters under other hash seeds, so that no set or dict order can leak in
    probe = f"import sys; sys.path[:0] = [{str(ROOT)!r}, {str(ROOT / 'tests')!r}]; import test_router; " \
            "print(test_router.listed())"
    printed = []
    for seed in ("1", "2"):
        done = subprocess.run([sys.executable, "-c", probe], env={**os.environ, "PYTHONHASHSEED": seed},
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stderr
        printed.append(done.stdout)
    assert printed[0] == printed[1] == f"{first}\n"


@pytest.mark.parametrize("kit", KITS)
def test_routes_keep_clear_of_blockages_and_other_nets(kit):
    rules, tech = KITS[kit]
    router, nets = scene(rules)
    assert all(router.length(net) > 0 for net in nets)
    assert router.length("C") > 13 * rules.pitch     # around the blockage on its column
    assert_clear(router, nets, tech)


@pytest.mark.parametrize("kit", KITS)
def test_matched_group_within_one_pitch(kit):
    rules, tech = KITS[kit]
    vertical, horizontal = rules.vertical, rules.horizontal

    # each phase from the left edge to two points on its own column, farther out from P0 to P3
    group = {}
    for index, (phase, column) in enumerate(zip(PHASES, (3, 8, 14, 21))):
        group[phase] = [(horizontal, 0, 4 * index + 2), (vertical, column, 4 * index + 1), (vertical, column, 4 * index + 4)]

    plain = Router(rules, (0, 0), 26, 18)
    lengths = [plain.route(net, terminals) for net, terminals in group.items()]
    assert max(lengths) - min(lengths) > 10 * rules.pitch

    router = Router(rules, (0, 0), 26, 18)
    matched = router.route_matched(group)
    assert list(matched) == PHASES
    assert max(matched.values()) - min(matched.values()) <= rules.pitch + 1e-9
    assert matched["P3"] == max(lengths)
    assert_clear(router, group, tech)


def test_matched_group_without_room_fails_with_the_net():
    rules = sg13g2_routing.RULES
    vertical, horizontal = rules.vertical, rules.horizontal
    router = Router(rules, (0, 0), 12, 2)
    with pytest.raises(RouteError, match=r"^P1: no free room for a detour"):
        router.route_matched({"P0": [(horizontal, 0, 0), (horizontal, 11, 0)],
                              "P1": [(vertical, 0, 1), (vertical, 1, 1)]})


@pytest.mark.parametrize("terminals, reason", [
    ([("Metal3", 0, 0), ("Metal3", 12, 2)], "off the 12 by 8 grid"),
    ([("Metal3", 0, 0), ("Metal4", 3, -1)], "off the 12 by 8 grid"),
    ([("Metal3", 0, 0), ("Metal3", 1.5, 2)], "whole grid points"),
    ([("Metal3", 0, 0)], "two terminals or more, got 1"),
    ([], "two terminals or more, got 0"),
    ([("Metal3", 0, 0), ("Metal1", 3, 3)], "unknown layer 'Metal1'"),
    ([("Metal3", 0, 0), ("Metal3", 3)], "is not (layer, column, row)"),
    ([("Metal3", 2, 2), ("Metal3", 2, 2)], "given twice"),
])
def test_malformed_terminals_fail(terminals, reason):
    router = Router(sg13g2_routing.RULES, (0, 0), 12, 8)
    with pytest.raises(RouteError) as error:
        router.route("P0", terminals)
    message = str(error.value)
    assert message.startswith("P0: ") and reason in message and "\n" not in message


def test_malformed_grid_fails():
    rules = sg13g2_routing.RULES
    with pytest.raises(RouteError, match="empty"):
        Router(rules, (0, 0), 0, 8)
    router = Router(rules, (0, 0), 12, 8)
    with pytest.raises(RouteError, match="unknown layer 'Metal5'"):
        router.block((0, 0, 1, 1), "Metal5")
    with pytest.raises(RouteError, match="is empty"):
        router.block((1, 0, 1, 1))
    with pytest.raises(RouteError, match="^P0: not routed"):
        router.shapes("P0")
    with pytest.raises(RouteError, match="no single cut joins Metal3 and Metal5"):
        Rules.derive(sg13g2_tech, "Metal3", "Metal5", sg13g2_tech.GRID)


@pytest.mark.parametrize("kit", KITS)
def test_rule_table_is_clean(kit):
    rules, tech = KITS[kit]
    assert check(rules, tech) == []
    cut = tech.CUTS[rules.cut]
    for metal in (rules.vertical, rules.horizontal):
        width, space = tech.METAL_RULES[metal]
        assert rules.wire >= width and rules.pitch >= rules.wire + space and rules.pitch >= rules.pad + space
    assert rules.via == cut[2] and rules.enclosure >= cut[5]
    assert rules.pitch - rules.via >= max(cut[3], cut[4])
    for value in (rules.pitch, rules.wire / 2, rules.pad / 2, rules.via / 2):
        assert round(value / rules.grid, 6).is_integer(), value


def past(rules, tech, limit):
    """The kit's table and rules with one value a grid step past the named limit."""
    step = rules.grid
    width, space = tech.METAL_RULES[rules.vertical]
    if limit == "width":
        return dataclasses.replace(rules, wire=round(width - 2 * step, 4)), tech
    if limit == "width and space":
        return dataclasses.replace(rules, wire=round(rules.pitch - space + 2 * step, 4)), tech
    if limit == "pad and space":
        return dataclasses.replace(rules, pitch=round(rules.pitch - step, 4)), tech
    if limit == "enclosure":
        return dataclasses.replace(rules, pad=round(rules.pad - 2 * step, 4)), tech
    below, above, size, _, array_space, enclosure = tech.CUTS[rules.cut]
    crowded = (below, above, size, round(rules.pitch - size + step, 4), array_space, enclosure)
    return rules, types.SimpleNamespace(METAL_RULES=tech.METAL_RULES, CUTS={**tech.CUTS, rules.cut: crowded})


LIMITS = ["width", "width and space", "pad and space", "enclosure", "cuts on neighbouring points"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("limit", LIMITS)
def test_rule_check_catches_each_limit(kit, limit):
    broken = check(*past(*KITS[kit], limit))
    assert broken and all(limit in line for line in broken), broken


# the front end's wide tracks

WIDE = sg13g2_routing.WIDE


def test_wide_tracks_are_clean_and_carry_cut_arrays():
    assert check(WIDE, sg13g2_tech) == []
    size, array_space, enclosure = sg13g2_tech.CUTS[WIDE.cut][2], sg13g2_tech.CUTS[WIDE.cut][4], sg13g2_tech.CUTS[WIDE.cut][5]
    assert (WIDE.wire, WIDE.cuts, WIDE.cut_space) == (2.0, 4, array_space)
    assert WIDE.pitch >= WIDE.wire + sg13g2_tech.WIDE_SPACE["Metal3"]
    assert WIDE.enclosure >= enclosure

    router = Router(WIDE, (0.0, 0.0), 6, 6)
    router.route("A", [("Metal3", 0, 0), ("Metal4", 5, 5)])
    shapes = router.shapes("A")
    cuts = shapes[WIDE.cut]
    assert len(cuts) == 16 and len(router.vias["A"]) == 1
    pad = next(box for box in shapes["Metal4"] if round(box.width(), 4) == round(box.height(), 4) == WIDE.pad)
    region = db.Region([cut.to_itype(DBU) for cut in cuts])
    assert all(round(cut.width(), 4) == size for cut in cuts)
    assert region.space_check(round(array_space / DBU)).count() == 0
    assert region.not_inside(db.Region(pad.enlarged(-enclosure, -enclosure).to_itype(DBU))).count() == 0


def test_wide_scene_keeps_clear_and_repeats():
    router, nets = scene(WIDE)
    wide = types.SimpleNamespace(METAL_RULES={metal: (sg13g2_tech.METAL_RULES[metal][0], WIDE.space)
                                              for metal in ("Metal3", "Metal4")},
                                 CUTS=sg13g2_tech.CUTS)
    assert_clear(router, nets, wide)
    again, _ = scene(WIDE)
    assert {net: router.shapes(net) for net in nets} == {net: again.shapes(net) for net in nets}


def test_wide_matched_pair_within_one_pitch():
    router = Router(WIDE, (0.0, 0.0), 30, 12)
    lengths = router.route_matched({"P0a": [("Metal3", 10, 5), ("Metal3", 2, 11)],
                                    "P0b": [("Metal3", 11, 5), ("Metal3", 28, 0)]})
    assert abs(lengths["P0a"] - lengths["P0b"]) <= WIDE.pitch + 1e-9, lengths


def test_a_cut_array_that_does_not_fit_is_refused():
    crowded = dataclasses.replace(WIDE, pad=round(WIDE.pad - 2 * WIDE.grid, 4))
    broken = check(crowded, sg13g2_tech)
    assert broken and any("array" in line for line in broken), broken


def test_a_track_under_the_metal_width_is_refused():
    with pytest.raises(RouteError, match="under the 0.2 um"):
        Rules.derive(sg13g2_tech, "Metal3", "Metal4", sg13g2_tech.GRID, wire=0.1)


def test_a_guarded_net_keeps_other_wires_a_track_away():
    rules = sg13g2_routing.RULES
    vertical, horizontal = rules.vertical, rules.horizontal

    def parallel(guarded):
        # two nets from the same side to the same side: unguarded, B runs on the track next to A
        router = Router(rules, (0, 0), 20, 9)
        router.route("A", [(horizontal, 0, 4), (horizontal, 19, 4)])
        if guarded:
            assert router.guard("A") > 0
        router.route("B", [(horizontal, 0, 6), (horizontal, 19, 6)] if guarded else [(horizontal, 0, 5), (horizontal, 19, 5)])
        return router

    router = parallel(True)
    rows = {point[2] for edge in router.routed("B") for point in edge}
    assert rows == {6}
    with pytest.raises(RouteError, match=r"^C: terminal Metal4 \(0, 3\) belongs to A"):
        router.route("C", [(horizontal, 0, 3), (horizontal, 19, 3)])
    assert parallel(False).length("B") == 19 * rules.pitch


def test_a_guard_keeps_a_terminal_that_another_net_holds():
    rules = sg13g2_routing.RULES
    horizontal = rules.horizontal
    router = Router(rules, (0, 0), 12, 6)
    router.reserve("B", [(horizontal, 0, 3), (horizontal, 11, 3)])
    router.route("A", [(horizontal, 0, 2), (horizontal, 11, 2)])
    router.guard("A")
    assert router.owner[(1, 0, 3)] == "B"


@pytest.mark.parametrize("steps", [0, -1, 1.5, True])
def test_a_guard_that_is_not_a_whole_step_fails(steps):
    rules = sg13g2_routing.RULES
    router = Router(rules, (0, 0), 12, 6)
    router.route("A", [(rules.horizontal, 0, 2), (rules.horizontal, 11, 2)])
    with pytest.raises(RouteError, match=r"^A: a guard of"):
        router.guard("A", steps)


def test_a_guard_of_an_unrouted_net_fails():
    router = Router(sg13g2_routing.RULES, (0, 0), 12, 6)
    with pytest.raises(RouteError, match=r"^A: not routed"):
        router.guard("A")


def test_a_guard_of_two_steps_closes_the_second_track_too():
    rules = sg13g2_routing.RULES
    horizontal = rules.horizontal
    router = Router(rules, (0, 0), 20, 11)
    router.route("A", [(horizontal, 0, 5), (horizontal, 19, 5)])
    router.guard("A", 2)
    for row in (3, 4, 6, 7):
        assert (1, 10, row) in router.owner and router.owner[(1, 10, row)] == "A"
        assert (0, 10, row) not in router.owner
    assert router.route("B", [(horizontal, 0, 8), (horizontal, 19, 8)]) == 19 * rules.pitch
