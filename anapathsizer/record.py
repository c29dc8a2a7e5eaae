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
class Cell:
    name: str
    ports: list
    devices: list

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
            cells[name] = Cell(name=name, ports=list(entry["ports"]), devices=devices)
        return Record(chip=data["chip"], kit=data["kit"], nmos=data["nmos"], pmos=data["pmos"], vdd=float(data["vdd"]),
                      f_lo=float(data["f_lo"]), bias=dict(data["bias"]), cells=cells)
    except KeyError as error:
        raise RecordError(f"{path}: missing key {error}") from None
