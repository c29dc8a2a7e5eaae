"""Facts of the process kits that anapathsizer draws and simulates on."""

import dataclasses
import os
from pathlib import Path


@dataclasses.dataclass(frozen=True)
class Corner:
    """A corner of the kit's reference chips: the supply as a share of the chip's own."""
    name: str
    process: str
    supply: float
    temp: int
    res: str = ""
    cap: str = ""


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    family: str
    devices: dict          # spec device name: (model name, nominal rail in V)
    mim: str
    grid_um: float
    min_width_um: float    # smallest width that the models take
    min_length_um: float
    mim_ff_per_um2: float
    nmos: str
    pmos: str
    max_finger_um: float = 10.0     # widest finger that the models take
    finger_um: float = 5.0          # widest finger that the sizing draws
    mim_min_side_um: float = None
    mim_max_area_um2: float = None
    mim_unit_um: float = 25.0       # side of the square units that an array of MIM capacitors is drawn from
    layout: str = ""                # package of anapathsizer/layout that holds the kit's generators
    signoff: str = ""               # the kit's name in a limits file
    corners: tuple = ()             # of the reference chips, from which a new chip's limits are derived
    length_suffix: str = "u"        # after w and l in a netlist; the SKY130 models take plain um
    fingers: str = "ng"             # the finger count's parameter

    def model(self, device):
        return self.devices[device][0]

    def rail(self, device):
        return self.devices[device][1]

    def installed(self):
        root = os.environ.get("PDK_ROOT", "")
        return bool(root) and Path(root, self.name).is_dir()


KITS = {
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        family="ihp",
        devices={"sg13_lv_nmos": ("sg13_lv_nmos", 1.2), "sg13_lv_pmos": ("sg13_lv_pmos", 1.2)},
        mim="cap_cmim",
        grid_um=0.005,
        min_width_um=0.15,
        min_length_um=0.13,
        mim_ff_per_um2=1.5,
        nmos="sg13_lv_nmos",
        pmos="sg13_lv_pmos",
        mim_min_side_um=1.14,
        mim_max_area_um2=5625.0,
        mim_unit_um=26.0,                # the widest unit whose Metal5 plate the kit does not slit
        layout="sg13g2",
        signoff="ihp-sg13g2",
        corners=(Corner("tt", "tt", 1.0, 27), Corner("ss_hot", "ss", 0.95, 85, "wcs", "wcs"),
                 Corner("ff_cold", "ff", 1.05, -40, "bcs", "bcs")),
    ),
    "sky130A": Kit(
        name="sky130A",
        family="sky130",
        devices={"nfet_01v8": ("sky130_fd_pr__nfet_01v8", 1.8), "pfet_01v8": ("sky130_fd_pr__pfet_01v8", 1.8)},
        mim="sky130_fd_pr__cap_mim_m3_1",
        grid_um=0.005,
        min_width_um=0.42,
        min_length_um=0.15,
        mim_ff_per_um2=2.0,
        nmos="nfet_01v8",
        pmos="pfet_01v8",
        mim_min_side_um=1.0,
        layout="sky130",
        signoff="sky130",
        corners=(Corner("tt", "tt", 1.0, 27), Corner("ss_hot", "ss", 0.95, 85, "high", "high"),
                 Corner("ff_cold", "ff", 1.05, -40, "low", "low")),
        length_suffix="",
        fingers="nf",
        # Fingers of 10 um halve the extracted devices of 5 um ones. Each is contacted at both ends, so its poly
        # adds about 48 ohm/sq x (10 / 0.15) / 12 = 270 ohm over the finger's own gate.
        finger_um=10.0,
    ),
}


def snap(value, grid):
    return round(round(value / grid) * grid, 6)
