"""The sizing record: the cells and their devices, read by the netlister and the layout generators.

Standard library only, because the layout generators import it inside KLayout.
"""

import dataclasses
import json
from pathlib import Path

TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "mim": ("plus", "minus")}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    type: str
    pins: dict
    w: float           # um, one device, all fingers
    l: float           # um
    ng: int = 1        # fingers
    count: int = 1     # equal devices in parallel

    def instances(self):
        """Names of the equal devices, as the netlist and the layout give them."""
        if self.count == 1:
            return [self.name]
        return [f"{self.name}_{index}" for index in range(self.count)]

    def nets(self):
        return [self.pins[terminal] for terminal in TERMINALS[self.type]]


@dataclasses.dataclass(frozen=True)
class Instance:
    """A cell placed in another, with its ports' nets in the outer cell."""
    name: str
    cell: str
    pins: dict

    def nets(self, ports):
        return [self.pins[port] for port in ports]


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: list
    devices: list
    instances: list = dataclasses.field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"cell {self.name} has no device {name}")


@dataclasses.dataclass(frozen=True)
class Record:
    chip: str
    kit: str
    nmos: str
    pmos: str
    vdd: float
    f_lo: float
    bias: dict
    cells: dict

    def cell(self, name):
        return self.cells[name]

    def flat(self, name):
        """Every device of a cell and of the cells placed in it, as (path of instance names, device)."""
        found = []
        for device in self.cells[name].devices:
            found.append(((), device))
        for instance in self.cells[name].instances:
            found += [((instance.name,) + path, device) for path, device in self.flat(instance.cell)]
        return found


class RecordError(ValueError):
    pass


def read(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    try:
        cells = {}
        for name, entry in data["cells"].items():
            devices = []
            for item in entry["devices"]:
                device = Device(name=item["name"], type=item["type"], pins=dict(item["pins"]), w=float(item["w"]),
                                l=float(item["l"]), ng=int(item.get("ng", 1)), count=int(item.get("count", 1)))
                missing = [terminal for terminal in TERMINALS[device.type] if terminal not in device.pins]
                if missing or device.count < 1 or device.ng < 1 or device.w <= 0 or device.l <= 0:
                    raise RecordError(f"{path}: device {device.name} of {name} is incomplete or not positive")
                devices.append(device)
            instances = [Instance(name=item["name"], cell=item["cell"], pins=dict(item["pins"]))
                         for item in entry.get("instances", [])]
            cells[name] = Cell(name=name, ports=list(entry["ports"]), devices=devices, instances=instances)

        # instances name a cell given before them and a net on each of its ports
        for cell in cells.values():
            for instance in cell.instances:
                inner = cells.get(instance.cell)
                if inner is None or list(cells).index(instance.cell) > list(cells).index(cell.name):
                    raise RecordError(f"{path}: instance {instance.name} of {cell.name} places {instance.cell}, "
                                      "which the record does not give before it")
                if sorted(instance.pins) != sorted(inner.ports):
                    raise RecordError(f"{path}: instance {instance.name} of {cell.name} does not connect exactly "
                                      f"the ports of {instance.cell}")
        return Record(chip=data["chip"], kit=data["kit"], nmos=data["nmos"], pmos=data["pmos"], vdd=float(data["vdd"]),
                      f_lo=float(data["f_lo"]), bias=dict(data["bias"]), cells=cells)
    except KeyError as error:
        raise RecordError(f"{path}: missing key {error}") from None
