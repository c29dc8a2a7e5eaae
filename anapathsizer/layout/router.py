"""Grid router for the straps between placed blocks, on two metals of either kit and the via between them.

Points sit on a square grid, one metal running up and down each column and the other along each row. Every
net is grown as a tree from its first terminal by A*, and the points it takes are closed to every other net.
The pitch leaves room for a via pad of either metal on every point, so any two nets on neighbouring points
are clean by construction.
"""

import dataclasses
import heapq

import klayout.db as db


class RouteError(ValueError):
    pass


# lengths in nm inside, so that comparisons are exact
def nm(value):
    return round(value * 1000)


def um(value):
    return round(value / 1000, 4)


def up(value, multiple):
    return -(-value // multiple) * multiple


@dataclasses.dataclass(frozen=True)
class Rules:
    """One kit's routing grid in um, with the GDS layer of each of its three layers."""
    vertical: str
    horizontal: str
    cut: str
    wire: float
    via: float
    pad: float
    space: float
    pitch: float
    grid: float
    layers: dict
    cuts: int = 1           # a side of each via's square array of cuts
    cut_space: float = 0.0  # between the cuts of an array

    @property
    def enclosure(self):
        return um((nm(self.pad) - self.cuts * nm(self.via) - (self.cuts - 1) * nm(self.cut_space)) // 2)

    def snap(self, value):
        step = nm(self.grid)
        return um(round(nm(value) / step) * step)

    @classmethod
    def derive(cls, tech, vertical, horizontal, grid, wire=None):
        """The grid that the tech module's METAL_RULES and CUTS allow, with wire, pad and cut centred on points.

        With wire (um) the tracks are that wide, each via is the square array of cuts that fits under it, and the
        metals keep their wide-metal space where the tech module gives one.
        """
        for metal in (vertical, horizontal):
            if metal not in tech.METAL_RULES:
                raise RouteError(f"{metal} is not a metal of {tech.TECHNOLOGY}")
        joining = [name for name, rule in tech.CUTS.items() if sorted(rule[:2]) == sorted((vertical, horizontal))]
        if len(joining) != 1:
            raise RouteError(f"no single cut joins {vertical} and {horizontal}")
        cut = joining[0]
        _, _, size, cut_space, array_space, enclosure = tech.CUTS[cut]

        # even numbers of grid steps, so that a shape centred on a point has its edges on the grid
        step = nm(grid)
        if nm(size) % (2 * step):
            raise RouteError(f"a {size} um {cut} cannot be centred on the {grid} um grid")
        least = up(max(nm(tech.METAL_RULES[metal][0]) for metal in (vertical, horizontal)), 2 * step)
        space = max(nm(tech.METAL_RULES[metal][1]) for metal in (vertical, horizontal))
        cuts = 1
        if wire is None:
            wire = least
        else:
            if not isinstance(wire, (int, float)) or nm(wire) < least:
                raise RouteError(f"a {wire!r} um track is under the {um(least)} um that {vertical} and {horizontal} need")
            wire = up(nm(wire), 2 * step)
            wide = getattr(tech, "WIDE_SPACE", {})
            space = max([space] + [nm(wide[metal]) for metal in (vertical, horizontal) if metal in wide])
            cuts = max(1, (wire - 2 * nm(enclosure) + nm(array_space)) // (nm(size) + nm(array_space)))
        pad = up(cuts * nm(size) + (cuts - 1) * nm(array_space) + 2 * nm(enclosure), 2 * step)

        # Both metals share one pitch, because a pad of either metal can land on any point and the points next
        # to it may belong to other nets. So the pitch is the wider of pad and wire plus the metal space, unless
        # two single cuts on neighbouring points would need more.
        pitch = up(max(max(wire, pad) + space, nm(size) + max(nm(cut_space), nm(array_space))), step)
        layers = {name: tuple(tech.LAYERS[name]) for name in (vertical, cut, horizontal)}
        return cls(vertical, horizontal, cut, um(wire), size, um(pad), um(space), um(pitch), grid, layers, int(cuts),
                   array_space if cuts > 1 else 0.0)


def check(rules, tech):
    """The kit rules that a routing grid breaks, one line each, or an empty list."""
    broken = []
    metals = (rules.vertical, rules.horizontal)
    below, above, size, cut_space, array_space, enclosure = tech.CUTS[rules.cut]
    if sorted((below, above)) != sorted(metals):
        broken.append(f"{rules.cut} joins {below} and {above}, not {rules.vertical} and {rules.horizontal}")

    # grid
    step = nm(rules.grid)
    for name in ("wire", "via", "pad"):
        if nm(getattr(rules, name)) % (2 * step):
            broken.append(f"the {name} of {getattr(rules, name)} um is not an even number of {rules.grid} um steps")
    if nm(rules.pitch) % step:
        broken.append(f"the pitch of {rules.pitch} um is off the {rules.grid} um grid")

    # metals
    for metal in metals:
        width, space = tech.METAL_RULES[metal]
        if nm(rules.wire) < nm(width):
            broken.append(f"the {rules.wire} um wire is under the {width} um {metal} width")
        if nm(rules.space) < nm(space):
            broken.append(f"the {rules.space} um space is under the {space} um {metal} space")
        if nm(rules.pitch) < nm(rules.wire) + nm(space):
            broken.append(f"the {rules.pitch} um pitch is under the {metal} width and space of "
                          f"{um(nm(rules.wire) + nm(space))} um")
        if nm(rules.pitch) < nm(rules.pad) + nm(space):
            broken.append(f"the {rules.pitch} um pitch is under a {metal} pad and space of "
                          f"{um(nm(rules.pad) + nm(space))} um")

    # cut
    if nm(rules.via) != nm(size):
        broken.append(f"the {rules.via} um via is not the {size} um {rules.cut}")
    if nm(rules.pad) < nm(rules.via) + 2 * nm(enclosure):
        broken.append(f"the {rules.pad} um pad encloses the {rules.cut} by {rules.enclosure} um, "
                      f"under the {enclosure} um enclosure")
    if rules.cuts > 1:
        need = rules.cuts * nm(size) + (rules.cuts - 1) * nm(array_space) + 2 * nm(enclosure)
        if nm(rules.pad) < need or nm(rules.cut_space) < nm(array_space):
            broken.append(f"the {rules.pad} um pad holds no {rules.cuts} by {rules.cuts} array of {rules.cut} with its "
                          f"{array_space} um space and {enclosure} um enclosure")
    apart = nm(rules.pitch) - nm(rules.via)
    if apart < max(nm(cut_space), nm(array_space)):
        broken.append(f"cuts on neighbouring points are {um(apart)} um apart, under the {rules.cut} space of "
                      f"{um(max(nm(cut_space), nm(array_space)))} um")
    return broken


def runs(starts):
    """Consecutive grid steps joined, as (first point, last point)."""
    found = []
    for start in sorted(starts):
        if found and start == found[-1][1]:
            found[-1][1] = start + 1
        else:
            found.append([start, start + 1])
    return [tuple(run) for run in found]


class Router:
    """Nets routed one at a time on a grid of columns by rows, from the point origin (x, y) in um.

    Terminals are (layer, column, row), with the layer given by its name. Layer 0 inside is the vertical
    metal and layer 1 the horizontal one.
    """

    def __init__(self, rules, origin, columns, rows, via_cost=2):
        if not (isinstance(columns, int) and isinstance(rows, int)) or columns < 1 or rows < 1:
            raise RouteError(f"a grid of {columns} by {rows} points is empty")
        if not isinstance(via_cost, (int, float)) or via_cost < 0:
            raise RouteError(f"the via cost {via_cost!r} is not a number of grid steps")
        self.rules = rules
        self.names = (rules.vertical, rules.horizontal)
        self.pitch = nm(rules.pitch)
        self.x0, self.y0 = (nm(rules.snap(value)) for value in origin)
        self.columns, self.rows = columns, rows
        self.via_cost = via_cost
        self.blocked = (set(), set())
        self.blockages = []
        self.owner = {}
        self.terminals = {}
        self.edges = {}
        self.vias = {}

    # grid
    def x(self, column):
        return um(self.x0 + column * self.pitch)

    def y(self, row):
        return um(self.y0 + row * self.pitch)

    def column_at(self, x):
        return round((nm(x) - self.x0) / self.pitch)

    def row_at(self, y):
        return round((nm(y) - self.y0) / self.pitch)

    def inside(self, point):
        return 0 <= point[1] < self.columns and 0 <= point[2] < self.rows

    def layer(self, name, net=None):
        if name not in self.names:
            lead = f"{net}: " if net is not None else ""
            raise RouteError(f"{lead}unknown layer {name!r}, the grid has {self.names[0]} and {self.names[1]}")
        return self.names.index(name)

    def label(self, point):
        return f"{self.names[point[0]]} ({point[1]}, {point[2]})"

    # blockages
    def block(self, area, layer=None):
        """Close the points whose pad would come within the metal space of area, on one metal or (None) both."""
        if isinstance(area, db.DBox):
            left, bottom, right, top = area.left, area.bottom, area.right, area.top
        else:
            try:
                left, bottom, right, top = area
            except (TypeError, ValueError):
                raise RouteError(f"blockage {area!r} is not (left, bottom, right, top)") from None
        if not (left < right and bottom < top):
            raise RouteError(f"blockage {area!r} is empty")
        layers = (0, 1) if layer is None else (self.layer(layer),)

        # Only the pad is tested. A wire between two open points is narrower than their pads and lies within
        # half a space of one of them along the track, so it clears the blockage when both pads do.
        reach = max(nm(self.rules.wire), nm(self.rules.pad)) // 2 + nm(self.rules.space)
        columns = [column for column in range(self.columns)
                   if nm(left) - reach < self.x0 + column * self.pitch < nm(right) + reach]
        rows = [row for row in range(self.rows) if nm(bottom) - reach < self.y0 + row * self.pitch < nm(top) + reach]
        for index in layers:
            self.blockages.append((self.names[index], db.DBox(left, bottom, right, top)))
            self.blocked[index].update((column, row) for column in columns for row in rows)

    def free(self, net, point):
        return (self.inside(point) and point[1:] not in self.blocked[point[0]]
                and self.owner.get(point, net) == net)

    # terminals
    def point(self, net, terminal):
        try:
            name, column, row = terminal
        except (TypeError, ValueError):
            raise RouteError(f"{net}: terminal {terminal!r} is not (layer, column, row)") from None
        index = self.layer(name, net)
        if not (isinstance(column, int) and isinstance(row, int)):
            raise RouteError(f"{net}: terminal {terminal!r} is not on whole grid points")
        point = (index, column, row)
        if not self.inside(point):
            raise RouteError(f"{net}: terminal {self.label(point)} is off the {self.columns} by {self.rows} grid")
        return point

    def reserve(self, net, terminals):
        """Claim a net's terminals ahead of routing, so that no earlier net runs over them."""
        if not isinstance(net, str) or not net:
            raise RouteError(f"a net needs a name, got {net!r}")
        points = [self.point(net, terminal) for terminal in terminals]
        if len(points) < 2:
            raise RouteError(f"{net}: needs two terminals or more, got {len(points)}")
        for index, point in enumerate(points):
            if point in points[:index]:
                raise RouteError(f"{net}: terminal {self.label(point)} is given twice")
        if net in self.terminals:
            if self.terminals[net] != points:
                raise RouteError(f"{net}: reserved before with other terminals")
            return points
        for point in points:
            if point[1:] in self.blocked[point[0]]:
                raise RouteError(f"{net}: terminal {self.label(point)} is blocked")
            if self.owner.get(point, net) != net:
                raise RouteError(f"{net}: terminal {self.label(point)} belongs to {self.owner[point]}")
        for point in points:
            self.owner[point] = net
        self.terminals[net] = points
        return points

    # routing
    def steps(self, point):
        layer, column, row = point
        if layer == 0:
            moves = [(0, column, row + 1), (0, column, row - 1)]
        else:
            moves = [(1, column + 1, row), (1, column - 1, row)]
        return [(move, 1) for move in moves] + [((1 - layer, column, row), self.via_cost)]

    def search(self, net, tree, target):
        """Cheapest path from any point of the tree to target, or None.

        The heap orders on cost, then the estimate left, then the point itself, so that ties never depend on
        the order in which points were pushed.
        """
        layer, column, row = target

        def estimate(point):
            return abs(point[1] - column) + abs(point[2] - row) + (self.via_cost if point[0] != layer else 0)

        best = {}
        parent = {}
        heap = []
        for point in tree:
            best[point] = 0
            parent[point] = None
            heapq.heappush(heap, (estimate(point), estimate(point), point, 0))
        while heap:
            _, _, point, cost = heapq.heappop(heap)
            if cost > best[point]:
                continue
            if point == target:
                path = []
                while point is not None:
                    path.append(point)
                    point = parent[point]
                return path[::-1]
            for following, price in self.steps(point):
                if not self.free(net, following):
                    continue
                total = cost + price
                if total < best.get(following, float("inf")):
                    best[following] = total
                    parent[following] = point
                    guess = estimate(following)
                    heapq.heappush(heap, (total + guess, guess, following, total))
        return None

    def route(self, net, terminals=None):
        """Join a net's terminals (by default those reserved) and return its length in um.

        Nothing beyond the terminals is claimed until every terminal is reached, so a net that fails can be
        tried again after other nets.
        """
        if net in self.edges:
            raise RouteError(f"{net}: routed already")
        if terminals is not None:
            points = self.reserve(net, terminals)
        elif net in self.terminals:
            points = self.terminals[net]
        else:
            raise RouteError(f"{net}: no terminals reserved")

        tree = {points[0]: None}
        edges = {}
        vias = {}
        waiting = list(points[1:])
        while waiting:
            # nearest terminal first, in the given order on a tie
            waiting.sort(key=lambda point: min(abs(point[1] - other[1]) + abs(point[2] - other[2]) for other in tree))
            target = waiting.pop(0)
            if target in tree:
                continue
            path = self.search(net, tree, target)
            if path is None:
                raise RouteError(f"{net}: no free path to {self.label(target)} from the rest of the net")
            for before, after in zip(path, path[1:]):
                if before[0] == after[0]:
                    edges[tuple(sorted((before, after)))] = None
                else:
                    vias[before[1:]] = None
            tree.update((point, None) for point in path)

        for point in tree:
            self.owner[point] = net
        self.edges[net] = edges
        self.vias[net] = vias
        return self.length(net)

    def guard(self, net, steps=1):
        """Close every free point within steps grid steps of a routed net (diagonals too) on the same metal as the
        net's own point, to every other net, so that no other wire runs beside it on that metal. A wire of the
        other metal may still cross it. Points that other nets hold already stay theirs. Returns how many points
        were closed."""
        if not isinstance(steps, int) or isinstance(steps, bool) or steps < 1:
            raise RouteError(f"{net}: a guard of {steps!r} grid steps is not a whole number above 0")
        points = {point for edge in self.routed(net) for point in edge} | set(self.terminals[net])
        points |= {(layer,) + via for via in self.vias[net] for layer in (0, 1)}
        closed = 0
        for layer, column, row in sorted(points):
            for near_column in range(column - steps, column + steps + 1):
                for near_row in range(row - steps, row + steps + 1):
                    point = (layer, near_column, near_row)
                    if self.inside(point) and point not in self.owner:
                        self.owner[point] = net
                        closed += 1
        return closed

    # matched lengths
    def route_matched(self, group):
        """Route a group of nets ({net: terminals}, in order) to equal lengths within one pitch.

        Every net is routed as usual, then the shorter ones get U-shaped detours on their own wires until they
        reach the longest. Returns each net's length in um.
        """
        group = dict(group)
        if len(group) < 2:
            raise RouteError(f"a matched group needs two nets or more, got {len(group)}")
        for net, terminals in group.items():
            self.reserve(net, terminals)
        for net in group:
            self.route(net)

        longest = max(len(self.edges[net]) for net in group)
        for net in group:
            self.lengthen(net, longest - len(self.edges[net]))
        for net in group:
            if longest - len(self.edges[net]) > 1:
                raise RouteError(f"{net}: {self.length(net)} um long against {um(longest * self.pitch)} um")
        return {net: self.length(net) for net in group}

    def lengthen(self, net, steps):
        """Add steps grid steps to a routed net, or one fewer when steps is odd, because every U adds an even number."""
        while steps >= 2:
            height = self.detour(net, steps // 2)
            if height is None:
                raise RouteError(f"{net}: no free room for a detour of {steps} grid steps")
            steps -= 2 * height

    def open(self, point):
        return self.inside(point) and point[1:] not in self.blocked[point[0]] and point not in self.owner

    def crossed(self, net, point):
        return self.owner.get((1 - point[0],) + point[1:], net) != net

    def detour(self, net, most):
        """Replace one wire step of the net by a U on the other metal, up to most points tall, and return its height.

        The U leaves both ends of the step through a via, runs across and turns back one step further out.
        Of the Us that fit, the one over the fewest other nets is taken, then the tallest, then the one on the
        net's earliest step, on the positive side first.
        """
        edges = self.edges[net]
        best = None
        for order, (first, second) in enumerate(edges):
            layer = first[0]
            other = 1 - layer
            for side in (1, -1):
                across = (side, 0) if layer == 0 else (0, side)
                legs = ([], [])
                crossings = 0
                for height in range(most + 1):
                    rungs = [(other, point[1] + across[0] * height, point[2] + across[1] * height)
                             for point in (first, second)]
                    if not all(self.open(point) for point in rungs):
                        break
                    for leg, rung in zip(legs, rungs):
                        leg.append(rung)
                    crossings += sum(self.crossed(net, rung) for rung in rungs)
                    far = [(layer,) + rung[1:] for rung in rungs]
                    if height == 0 or not all(self.open(point) for point in far):
                        continue
                    key = (crossings + sum(self.crossed(net, point) for point in far), -height, order, -side)
                    if best is None or key < best[0]:
                        best = (key, (first, second), [list(leg) for leg in legs], far)
        if best is None:
            return None

        _, step, legs, far = best
        del edges[step]
        for leg in legs:
            for before, after in zip(leg, leg[1:]):
                edges[tuple(sorted((before, after)))] = None
        edges[tuple(sorted(far))] = None
        for point in step + tuple(far):
            self.vias[net][point[1:]] = None
        for point in legs[0] + legs[1] + far:
            self.owner[point] = net
        return len(legs[0]) - 1

    # results
    def routed(self, net):
        if net not in self.edges:
            raise RouteError(f"{net}: not routed")
        return self.edges[net]

    def length(self, net):
        """Wire length in um, from point to point along the tracks; vias add nothing."""
        return um(len(self.routed(net)) * self.pitch)

    def box(self, column, row, half_width, half_height):
        x, y = self.x0 + column * self.pitch, self.y0 + row * self.pitch
        return db.DBox(um(x - half_width), um(y - half_height), um(x + half_width), um(y + half_height))

    def shapes(self, net):
        """The net's rectangles in um by layer name: wires merged along each track, then via pads, and the cuts."""
        edges = self.routed(net)
        half_wire = nm(self.rules.wire) // 2
        half_pad = nm(self.rules.pad) // 2
        vias = sorted(self.vias[net])
        drawn = {self.rules.vertical: [], self.rules.cut: [], self.rules.horizontal: []}
        for layer, name in enumerate(self.names):
            tracks = {}
            for first, _ in edges:
                if first[0] == layer:
                    track, start = (first[1], first[2]) if layer == 0 else (first[2], first[1])
                    tracks.setdefault(track, []).append(start)
            for track in sorted(tracks):
                for start, stop in runs(tracks[track]):
                    low, high = ((track, start), (track, stop)) if layer == 0 else ((start, track), (stop, track))
                    drawn[name].append(self.box(*low, half_wire, half_wire) + self.box(*high, half_wire, half_wire))
            drawn[name] += [self.box(column, row, half_pad, half_pad) for column, row in vias]
        drawn[self.rules.cut] = [self.cut(column, row, index, other) for column, row in vias
                                 for index in range(self.rules.cuts) for other in range(self.rules.cuts)]
        return drawn

    def cut(self, column, row, index, other):
        """One cut of a via's array, counted from its lower left."""
        step = nm(self.rules.via) + nm(self.rules.cut_space)
        start = -((self.rules.cuts - 1) * step) // 2
        x = self.x0 + column * self.pitch + start + index * step
        y = self.y0 + row * self.pitch + start + other * step
        half = nm(self.rules.via) // 2
        return db.DBox(um(x - half), um(y - half), um(x + half), um(y + half))

    def draw(self, cell, layout, nets=None):
        """Insert the shapes of the nets (by default every routed net) into cell on the kit's layers."""
        for net in self.edges if nets is None else nets:
            for name, boxes in self.shapes(net).items():
                index = layout.layer(*self.rules.layers[name])
                for area in boxes:
                    cell.shapes(index).insert(area)
