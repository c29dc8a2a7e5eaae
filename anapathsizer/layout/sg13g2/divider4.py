"""Layout and LEF view of divider4 on SG13G2, drawn from the sizing record by `klayout -zz -r`."""

import dataclasses
import heapq
import sys
from pathlib import Path

import klayout.db as db

# klayout -rd NAME=VALUE sets these as globals, before any import can shadow them
ARGUMENTS = {key: globals().get(key) for key in ("record", "gds", "lef")}
ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from anapathsizer import record as sizing
from anapathsizer.layout import lef
from anapathsizer.layout.lef import Pin
from anapathsizer.layout.sg13g2 import tech
from anapathsizer.layout.sg13g2.devices import STRAP_GAP, Transistor, tap
from anapathsizer.layout.sg13g2.draw import Canvas, DrawError, box

CELL = "divider4"


# A latch's reset pair and output inverters are there only for some latches, as the record gives them.
LATCH_PARTS = ("TN", "TP", "NX", "NR", "PR", "PX", "KN", "FN", "KP", "FP", "IN", "IP", "JN", "JP")
OPTIONAL_PARTS = ("NR", "PR", "IN", "IP", "JN", "JP")


OPTIONAL = set()


def latch(name):
    OPTIONAL.update(f"M{name}{part}" for part in OPTIONAL_PARTS)
    return [f"M{name}{part}" for part in LATCH_PARTS]


def gate(name):
    return [f"M{name}{part}" for part in ("NA", "NB", "PA", "PB")]


def driver(index):
    return [f"MO{index}{part}" for part in ("N1", "P1", "N2", "P2")]


# rows from the bottom, each a list of groups placed left to right
ROWS = [
    [latch("S4"), latch("S3"), latch("S2"), latch("S1"), ["MRN", "MRP", "MSN", "MSP"], ["MC1N", "MC1P", "MC2N", "MC2P"],
     ["MC3N", "MC3P", "MC4N", "MC4P"]],
    [gate("GE"), latch("RE"), latch("DA"), gate("DG"), latch("DB"), latch("RO"), gate("GO")],
    [gate("N0"), driver(0), gate("N1"), driver(1), gate("N2"), driver(2), gate("N3"), driver(3)],
]
DEVICES = [name for row in ROWS for group in row for name in group]
DIRECTIONS = {"CK2X": "INPUT", "RSTN": "INPUT", "P0": "OUTPUT", "P1": "OUTPUT", "P2": "OUTPUT", "P3": "OUTPUT"}
USES = {"CK2X": "CLOCK", "VDD": "POWER", "VSS": "GROUND"}
RAILS = ("VDD", "VSS")
# Latch nodes that must settle within half a CK2X period are routed first, so that they get the shortest wires.
FIRST = ["REY", "ROY", "REX", "ROX", "DAX", "DAY", "DBD", "DBX", "DBY", "S4Y", "S3Y", "S2Y", "S1Y", "CK", "CKB", "CKI", "CKT", "GE", "GO"]

GAP = 0.5                 # between device blocks
GROUP_GAP = 0.8           # between groups
ROW_GAP = 0.4             # nmos blocks to pmos blocks
PTAP = 1.0                # as tall as NTAP, so that source landings from both rows keep 0.3 um apart
NTAP = 1.0                # 1 um wide for the nBuLay that ntap1 draws
LANDING = 0.35            # Via1 row where a source column meets its rail
SPINE = 0.6               # Metal2 columns that join the rails of each supply
LEFT = 2.2                # devices start here, clear of the VSS spine and the rail taps
RAIL_CLEAR = 0.74         # rail to Activ: the gate bar's reach and the wide Metal1 space
EDGE = 1.1                # the routing grid beyond the outer rails

# routing grid: Metal3 and Metal5 run up and down, Metal4 along
PITCH = 0.55
WIRE = 0.28
END = 0.15                # a wire's end beyond its last grid point, for the via's end cap
PAD = 0.55                # Metal3 and Metal2 pads over a pin's vias, tall enough for the minimum area
LAYERS = ("Metal3", "Metal4", "Metal5")
VERTICAL = (True, False, True)
VIA_COST = 2.0
REACH = PITCH             # a bus is drawn out this far to meet a grid column


@dataclasses.dataclass
class Access:
    """One place where a pin can be reached: a grid point on Metal3 over a pad at (x, y)."""
    column: int
    row: int
    x: float
    y: float
    stack: str            # "Metal2", "Metal1" or "edge"
    bus: object = None    # the Metal2 bus that a via on Metal2 lands on


@dataclasses.dataclass
class Terminal:
    net: str
    name: str
    places: list


class Router:
    """A maze router on a grid of three metals, one net at a time, each pin joined to the net's tree."""

    def __init__(self, x0, y0, columns, rows):
        self.x0, self.y0 = x0, y0
        self.columns, self.rows = columns, rows
        self.owner = {}
        self.paths = {}

    def x(self, column):
        return tech.snap(self.x0 + column * PITCH)

    def y(self, row):
        return tech.snap(self.y0 + row * PITCH)

    def column_at(self, x):
        return round((x - self.x0) / PITCH)

    def row_at(self, y):
        return max(0, min(self.rows - 1, round((y - self.y0) / PITCH)))

    def halo(self, place):
        return [(0, place.column, row) for row in (place.row - 1, place.row, place.row + 1) if 0 <= row < self.rows]

    def reserve(self, terminals):
        """Claim the pins' places with their halos: one place for every pin first, the spare places after."""
        def claim(terminal, place):
            nodes = self.halo(place)
            if all(self.owner.get(node, terminal.net) == terminal.net for node in nodes):
                for node in nodes:
                    self.owner[node] = terminal.net
                return True
            return False

        ordered = sorted(terminals, key=lambda item: len(item.places))
        chosen = {}
        for terminal in ordered:
            middle = sum(place.x for place in terminal.places) / len(terminal.places)
            for place in sorted(terminal.places, key=lambda place: abs(place.x - middle)):
                if claim(terminal, place):
                    chosen[id(terminal)] = place
                    break
            else:
                raise DrawError(f"{terminal.name} ({terminal.net}) has no free place to route from")
        for terminal in ordered:
            terminal.places = [place for place in terminal.places
                               if place is chosen[id(terminal)] or claim(terminal, place)]

    def free(self, net, node):
        layer, column, row = node
        return (0 <= column < self.columns and 0 <= row < self.rows
                and self.owner.get(node, net) == net)

    def search(self, net, sources, targets):
        """Cheapest path from any source to any target; states carry whether the last step was a via."""
        goal = set(targets)
        left = min(node[1] for node in goal)
        right = max(node[1] for node in goal)
        bottom = min(node[2] for node in goal)
        top = max(node[2] for node in goal)

        def estimate(node):
            _, column, row = node
            return (max(left - column, 0, column - right) + max(bottom - row, 0, row - top))

        heap = []
        best = {}
        parent = {}
        for node in sources:
            state = (node, False)
            best[state] = 0.0
            parent[state] = None
            heapq.heappush(heap, (estimate(node), 0.0, state))
        while heap:
            _, cost, state = heapq.heappop(heap)
            if cost > best.get(state, float("inf")):
                continue
            node, via = state
            if node in goal:
                path = []
                while state is not None:
                    path.append(state[0])
                    state = parent[state]
                return path[::-1]
            layer, column, row = node
            steps = []
            if VERTICAL[layer]:
                steps += [((layer, column, row + 1), 1.0, False), ((layer, column, row - 1), 1.0, False)]
            else:
                steps += [((layer, column + 1, row), 1.0, False), ((layer, column - 1, row), 1.0, False)]
            if not via:
                steps += [((other, column, row), VIA_COST, True) for other in (layer - 1, layer + 1)
                          if 0 <= other < len(LAYERS)]
            for following, price, through in steps:
                if not self.free(net, following):
                    continue
                next_state = (following, through)
                total = cost + price
                if total < best.get(next_state, float("inf")):
                    best[next_state] = total
                    parent[next_state] = state
                    heapq.heappush(heap, (total + estimate(following), total, next_state))
        return None

    def route(self, net, terminals):
        """Join the terminals of one net, starting from the one nearest the others' middle."""
        middle_x = sum(t.places[0].column for t in terminals) / len(terminals)
        middle_y = sum(t.places[0].row for t in terminals) / len(terminals)
        waiting = sorted(terminals, key=lambda t: abs(t.places[0].column - middle_x) + abs(t.places[0].row - middle_y))
        first = waiting.pop(0)
        tree = {(0, first.places[0].column, first.places[0].row)}
        used = {first.name: first.places[0]}
        self.paths.setdefault(net, [])
        while waiting:
            def distance(terminal):
                return min(abs(place.column - node[1]) + abs(place.row - node[2])
                           for place in terminal.places for node in tree)
            waiting.sort(key=distance)
            terminal = waiting.pop(0)
            starts = {(0, place.column, place.row): place for place in terminal.places}
            path = self.search(net, list(starts), tree)
            if path is None:
                raise DrawError(f"no route for {net} to {terminal.name}")
            used[terminal.name] = starts[path[0]]
            for node in path:
                self.owner[node] = net
                tree.add(node)
            self.paths[net].append(path)
        for terminal in terminals:
            chosen = used[terminal.name]
            for place in terminal.places:
                if place is chosen:
                    continue
                for node in self.halo(place):
                    if node not in tree and node not in {n for p in used.values() for n in self.halo(p)}:
                        self.owner.pop(node, None)
        return used

    def shapes(self, net):
        """Wires of one net as boxes on each layer, and its vias as (cut, centre)."""
        nodes = {node for node, owner in self.owner.items() if owner == net}
        wires = []
        cuts = []
        for path in self.paths.get(net, []):
            for first, second in zip(path, path[1:]):
                if first[0] != second[0]:
                    lower = min(first[0], second[0])
                    cuts.append((("Via3", "Via4")[lower], self.x(first[1]), self.y(first[2])))
        used = set()
        for path in self.paths.get(net, []):
            used.update(path)
        for layer in range(len(LAYERS)):
            points = sorted(node for node in used if node[0] == layer and node in nodes)
            if VERTICAL[layer]:
                runs = {}
                for _, column, row in points:
                    runs.setdefault(column, []).append(row)
                for column, rows in runs.items():
                    for start, stop in spans(rows):
                        x = self.x(column)
                        wires.append((LAYERS[layer], box(x - WIRE / 2, self.y(start) - END, x + WIRE / 2,
                                                         self.y(stop) + END)))
            else:
                runs = {}
                for _, column, row in points:
                    runs.setdefault(row, []).append(column)
                for row, columns in runs.items():
                    for start, stop in spans(columns):
                        y = self.y(row)
                        wires.append((LAYERS[layer], box(self.x(start) - END, y - WIRE / 2, self.x(stop) + END,
                                                         y + WIRE / 2)))
        return wires, cuts


def spans(values):
    values = sorted(set(values))
    found = []
    for value in values:
        if found and value == found[-1][1] + 1:
            found[-1][1] = value
        else:
            found.append([value, value])
    return [tuple(span) for span in found]


class Floorplan:
    """Rows of nmos and pmos blocks between shared supply rails, wired by the grid router on Metal3 to Metal5.

    The rails alternate VSS, VDD, VSS, VDD from the bottom, so the middle row is flipped: its pmos lie on the
    VDD rail below it and its nmos under the VSS rail above.
    """

    def __init__(self, canvas, cell):
        self.canvas = canvas
        self.cell = cell
        self.devices = {device.name: device for device in cell.devices}
        missing = [name for name in DEVICES if name not in self.devices and name not in OPTIONAL]
        if missing:
            raise DrawError(f"the record's {CELL} lacks {', '.join(missing)}")
        unplaced = [name for name in self.devices if name not in DEVICES]
        if unplaced:
            raise DrawError(f"the rows place no {', '.join(unplaced)} of the record's {CELL}")
        self.rows = [[[name for name in group if name in self.devices] for group in row] for row in ROWS]

    def block(self, name, rail):
        """A device's block, with the terminal on its row's rail next to that rail."""
        device = self.devices[name]
        supply = "VSS" if device.type == "nmos" else "VDD"
        near = "d" if device.pins["d"] == supply and device.pins["s"] != supply else "s"
        top = near if rail == "top" else ("d" if near == "s" else "s")
        made = Transistor(self.canvas, device, top=top)
        made.near = near
        made.supply = supply
        return made

    def place(self):
        canvas = self.canvas
        self.blocks = {}
        self.rails = []
        y = 0.0
        widths = []
        rows = []
        for index, groups in enumerate(self.rows):
            flipped = index % 2 == 1
            nmos_rail = "top" if flipped else "bottom"
            pmos_rail = "bottom" if flipped else "top"
            blocks = {}
            for group in groups:
                for name in group:
                    rail = nmos_rail if self.devices[name].type == "nmos" else pmos_rail
                    blocks[name] = self.block(name, rail)
            n_high = max(block.height for block in blocks.values() if block.device.type == "nmos")
            p_high = max(block.height for block in blocks.values() if block.device.type == "pmos")
            below = PTAP if not flipped else NTAP
            above = NTAP if not flipped else PTAP
            if index == 0:
                self.rails.append(("VSS", box(0, y, 1, y + below)))
            base = y + below + RAIL_CLEAR
            # Activ to Activ across the middle of the row: a bus on each side and the gap between the blocks
            middle = max(block.above for block in blocks.values()) * 2 + ROW_GAP
            low_high = p_high if flipped else n_high
            top_activ = base + low_high + middle + (n_high if flipped else p_high)
            rail_bottom = top_activ + RAIL_CLEAR
            rows.append((flipped, blocks, groups, base, top_activ))
            self.rails.append(("VSS" if flipped else "VDD", box(0, rail_bottom, 1, rail_bottom + above)))
            y = rail_bottom

        # blocks, group by group, each strap's centre on a grid column
        self.x0 = LEFT - 0.8
        for flipped, blocks, groups, base, top_activ in rows:
            cursor = LEFT
            for group in groups:
                starts = {"nmos": cursor, "pmos": cursor}
                group_right = cursor
                for name in group:
                    block = blocks[name]
                    kind = block.device.type
                    left = starts[kind] + block.left
                    strap_centre = left - STRAP_GAP - block.strap / 2
                    steps = -(-(tech.snap(strap_centre - self.x0) - 1e-6) // PITCH)
                    left = tech.snap(self.x0 + steps * PITCH + STRAP_GAP + block.strap / 2)
                    on_bottom = (kind == "nmos") != flipped
                    bottom = base if on_bottom else top_activ - block.height
                    block.draw(left, bottom)
                    block.flipped = flipped
                    starts[kind] = block.outline.right + GAP
                    group_right = max(group_right, block.outline.right)
                    self.blocks[name] = block
                cursor = group_right + GROUP_GAP
            widths.append(cursor)
        self.width = tech.snap(max(widths) + 1.0)

        # rails over the whole width, wells over the pmos on each VDD rail
        drawn = []
        for net, area in self.rails:
            area = box(0, area.bottom, self.width, area.top)
            if net == "VSS":
                tap(canvas, "ptap1", area)
            else:
                tap(canvas, "ntap1", box(0.24, area.bottom, self.width - 0.24, area.top))
                canvas.rect("Metal1", area)
            drawn.append((net, area))
        self.rails = drawn
        enclose = tech.NWELL_ENCLOSE_PACTIV
        for net, area in self.rails:
            if net != "VDD":
                continue
            near = [block for block in self.blocks.values() if block.device.type == "pmos"
                    and min(abs(block.activ.top - area.bottom), abs(block.activ.bottom - area.top)) < 2 * RAIL_CLEAR]
            low = min([block.activ.bottom - enclose for block in near] + [area.bottom - 0.24])
            high = max([block.activ.top + enclose for block in near] + [area.top + 0.24])
            canvas.rect("NWell", box(0, low, self.width, high))

    def route_rails(self):
        canvas = self.canvas
        for block in self.blocks.values():
            if block.device.pins[block.near] != block.supply:
                continue
            bus = block.bus[block.near]
            rail = min((area for net, area in self.rails if net == block.supply),
                       key=lambda area: abs(area.center().y - bus.center().y))
            # Rows on both sides share the rail, so each column reaches only into its own edge of it.
            if bus.center().y > rail.center().y:
                landing = box(bus.left, rail.top - LANDING, bus.right, rail.top)
            else:
                landing = box(bus.left, rail.bottom, bus.right, rail.bottom + LANDING)
            canvas.rect("Metal2", landing + bus)
            canvas.cuts("Via1", landing)

        # each supply's rails joined by a Metal2 spine, VSS on the left and VDD on the right
        for net, left in (("VSS", 0.0), ("VDD", self.width - SPINE)):
            rails = [area for name, area in self.rails if name == net]
            canvas.rect("Metal2", box(left, min(r.bottom for r in rails), left + SPINE, max(r.top for r in rails)))
            for rail in rails:
                canvas.via("Via1", box(left, rail.bottom, left + SPINE, rail.top))

    def terminals(self):
        """Every pin that the router joins: gate straps, bus vias, rail taps and the ports at the edges."""
        bottom = self.rails[0][1].bottom - EDGE
        top = self.rails[-1][1].top + EDGE
        self.router = router = Router(self.x0, bottom, int((self.width - self.x0) / PITCH), int((top - bottom) / PITCH) + 1)
        found = []
        for name, block in self.blocks.items():
            device = block.device
            strap = block.gate["left"]
            y = block.activ.center().y
            column = router.column_at(strap.center().x)
            found.append(Terminal(device.pins["g"], f"{name}.g",
                                  [Access(column, router.row_at(y), router.x(column), tech.snap(y), "Metal1")]))
            for terminal in ("s", "d"):
                net = device.pins[terminal]
                if terminal == block.near and net == block.supply:
                    continue
                bus = block.bus[terminal]
                places = []
                for column in range(router.column_at(bus.left) - 2, router.column_at(bus.right) + 3):
                    x = router.x(column)
                    if bus.left + 0.145 - REACH <= x <= bus.right - 0.145 + REACH:
                        y = bus.center().y
                        places.append(Access(column, router.row_at(y), x, tech.snap(y), "Metal2", bus))
                found.append(Terminal(net, f"{name}.{terminal}", places))

        # a tap on each rail for the gates and sources that a supply drives apart from its own row
        tap_column = router.column_at(1.3)
        wanted = {terminal.net for terminal in found}
        for net in RAILS:
            if net in wanted:
                places = [Access(tap_column, router.row_at(area.center().y), router.x(tap_column),
                                 tech.snap(area.center().y), "Metal1") for name, area in self.rails if name == net]
                found.append(Terminal(net, f"{net}.rail", places))

        # ports: inputs on the bottom edge, the phases in order on the top edge
        self.edges = {}
        edges = {"CK2X": ("MC1N", 0), "RSTN": ("MRN", 0)}
        for index in range(4):
            edges[f"P{index}"] = (f"MO{index}P2", router.rows - 1)
        for port, (name, row) in edges.items():
            block = self.blocks[name]
            column = router.column_at(block.gate["left"].center().x) if row == 0 else \
                router.column_at(block.bus["d"].center().x)
            place = Access(column, row, router.x(column), router.y(row), "edge")
            self.edges[port] = place
            found.append(Terminal(port, f"{port}.port", [place]))
        return found

    def route(self):
        terminals = self.terminals()
        router = self.router
        router.reserve(terminals)
        nets = {}
        for terminal in terminals:
            nets.setdefault(terminal.net, []).append(terminal)

        def size(net):
            columns = [t.places[0].column for t in nets[net]]
            rows = [t.places[0].row for t in nets[net]]
            return max(columns) - min(columns) + max(rows) - min(rows)

        order = [net for net in FIRST if net in nets] + sorted((net for net in nets if net not in FIRST), key=size)
        self.used = {}
        for net in order:
            if len(nets[net]) < 2:
                raise DrawError(f"net {net} has a single pin")
            self.used.update(router.route(net, nets[net]))
        self.nets = nets

    def draw_routes(self):
        canvas, router = self.canvas, self.router
        for net in self.nets:
            wires, cuts = router.shapes(net)
            for layer, area in wires:
                canvas.rect(layer, area)
            for cut, x, y in cuts:
                canvas.rect(cut, box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        for name, place in self.used.items():
            node_y = router.y(place.row)
            x = place.x
            if place.stack == "edge":
                continue
            canvas.rect("Metal3", box(x - WIRE / 2, min(place.y - PAD / 2, node_y - END), x + WIRE / 2,
                                      max(place.y + PAD / 2, node_y + END)))
            canvas.rect("Via2", box(x - 0.095, place.y - 0.095, x + 0.095, place.y + 0.095))
            if place.bus is not None and not (place.bus.left + 0.145 <= x <= place.bus.right - 0.145):
                canvas.rect("Metal2", box(min(place.bus.left, x - 0.145), place.bus.bottom,
                                          max(place.bus.right, x + 0.145), place.bus.top))
            if place.stack == "Metal1":
                canvas.rect("Metal2", box(x - 0.2, place.y - PAD / 2, x + 0.2, place.y + PAD / 2))
                canvas.rect("Via1", box(x - 0.095, place.y - 0.095, x + 0.095, place.y + 0.095))

    def label(self):
        canvas, router = self.canvas, self.router
        ports = {}
        for port, place in self.edges.items():
            x, y = place.x, router.y(place.row)
            if place.row == 0:
                lead = box(x - WIRE / 2, y - EDGE / 2, x + WIRE / 2, y + END)
            else:
                lead = box(x - WIRE / 2, y - END, x + WIRE / 2, y + EDGE / 2)
            canvas.rect("Metal3", lead)
            ports[port] = ("Metal3", lead)
        ports["VSS"] = ("Metal1", self.rails[0][1])
        ports["VDD"] = ("Metal1", self.rails[-1][1])
        # the rails' names stay at their left ends, where Magic's resistance extraction puts the port
        for net, (metal, area) in ports.items():
            at = box(0, area.bottom, 1.0, area.top).center() if net in RAILS else None
            canvas.label(net, metal, area, at)
        return ports


def draw(canvas, cell):
    plan = Floorplan(canvas, cell)
    plan.place()
    plan.route_rails()
    plan.route()
    plan.draw_routes()
    ports = plan.label()
    return [Pin(port, *ports[port], DIRECTIONS.get(port, "INOUT"), USES.get(port, "SIGNAL"))
            for port in cell.ports]


def fail(message):
    # KLayout drops the text of a SystemExit and exits 0, so the message goes to stderr and the code is given
    print(f"divider4.py: {message}", file=sys.stderr)
    raise SystemExit(1)


def main(options):
    for key, value in options.items():
        if not value:
            fail(f"give -rd {key}=PATH")
    record = sizing.read(ROOT / options["record"])
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = tech.TECHNOLOGY
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top)
    try:
        pins = draw(canvas, record.cell(CELL))
    except DrawError as error:
        fail(error)

    # origin at the lower left, with the outline on prBoundary
    extent = top.dbbox()
    shift = db.DCplxTrans(1.0, 0, False, -extent.left, -extent.bottom)
    top.transform(shift)
    outline = canvas.rect("prBoundary", box(0, 0, extent.width(), extent.height()))
    pins = [dataclasses.replace(pin, area=shift * pin.area) for pin in pins]

    # GDS and LEF through temporary files, so that a failed run leaves the old ones whole
    gds = ROOT / options["gds"]
    gds.parent.mkdir(parents=True, exist_ok=True)
    temporary = gds.with_name(gds.stem + ".tmp.gds")
    try:
        layout.write(str(temporary))
        lef.write(ROOT / options["lef"], top, outline, pins,
                  {metal: (tech.LEF_NAMES[metal], tech.LAYERS[metal]) for metal in tech.METALS})
        temporary.replace(gds)
    finally:
        temporary.unlink(missing_ok=True)


main(ARGUMENTS)
