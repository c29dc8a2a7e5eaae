"""Sizing equations of the bootstrapped path, evaluated on one corner's characterisation tables."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Tables:
    """The characterisation tables of one kit and corner, as anapathsizer.characterise writes them."""
    corner: str
    vdd: float
    temp: float
    data: dict

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
            tables = cls(corner=data["corner"], vdd=float(data["vdd"]), temp=float(data["temp"]), data=data)
            for device in ("nmos", "pmos"):
                tables.ron_w(device, data["vdd"], 0.0)
                for key in ("cgg_on_ff_per_um", "cgg_off_ff_per_um", "cj0_ff_per_um", "cj_half_ff_per_um"):
                    tables.cap(device, key)
                tables.id_w(device, data["vdd"])
            tables.mim()
        except OSError as error:
            raise TableError(f"{path}: {error.strerror or error}") from None
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: not a characterisation table ({type(error).__name__}: {error})") from None
        return tables

    def ron_w(self, device, vgs, vbs):
        """On-resistance times width (ohm um) at small VDS, bilinear in VGS and VBS. Magnitudes for the pmos."""
        table = self.data["ron"][device]
        gates, bodies = np.asarray(table["vgs"], float), np.asarray(table["vbs"], float)
        grid = np.asarray(table["ohm_um"], float)
        if grid.shape != (len(bodies), len(gates)):
            raise TableError(f"{self.corner}: the {device} Ron table is {grid.shape}, not {len(bodies)} by {len(gates)}")
        if not (gates.min() <= vgs <= gates.max() and bodies.min() <= vbs <= bodies.max()):
            raise TableError(f"{self.corner}: {device} at VGS {vgs:.3f} V and VBS {vbs:.3f} V lies outside the Ron table")
        order = np.argsort(bodies)
        rows = [np.interp(vgs, gates, row) for row in grid[order]]
        value = float(np.interp(vbs, bodies[order], rows))
        if not value > 0:
            raise TableError(f"{self.corner}: {device} Ron x W is {value:g} ohm um at VGS {vgs:.3f} V")
        return value

    def cap(self, device, key):
        """fF/um"""
        value = float(self.data["cap"][device][key])
        if not value > 0:
            raise TableError(f"{self.corner}: {device} {key} is {value:g}")
        return value

    def id_w(self, device, vgs, length_index=0):
        """Drain current per width (A/um) at VDS = VDD/2 and the given length, against |VGS|."""
        table = self.data["gmid"][device]
        gates = np.asarray(table["vgs"], float)
        if not gates.min() <= vgs <= gates.max():
            raise TableError(f"{self.corner}: {device} at VGS {vgs:.3f} V lies outside the gm/ID table")
        value = float(np.interp(vgs, gates, np.asarray(table["id_w"][length_index], float)))
        if not value > 0:
            raise TableError(f"{self.corner}: {device} ID/W is {value:g} A/um at VGS {vgs:.3f} V")
        return value

    def mim(self):
        """fF/um2"""
        value = float(self.data["mim_ff_per_um2"])
        if not value > 0:
            raise TableError(f"{self.corner}: MIM capacitance is {value:g} fF/um2")
        return value


# charge sharing

def sharing_ratio(c_b, c_gate, c_par):
    """k = C_B / (C_B + C_G0 + C_par)"""
    return c_b / (c_b + c_gate + c_par)


def vgs_on(k, vdd, vbb):
    """M0's gate sits at k (VBB + VDD) while the switch is on, so VGS_on = k VDD - (1 - k) VBB."""
    return k * vdd - (1 - k) * vbb


def vgs_on_deviation(k, vdd, vbb, swing):
    """Largest deviation of VGS_on from its value at VBB, as a share, over VBB +- swing."""
    return (1 - k) * swing / vgs_on(k, vdd, vbb)


# on-resistance and switching resistance

def ron(tables, device, width, vgs, vbs):
    return tables.ron_w(device, vgs, vbs) / width


def switching_resistance(tables, device, width, vgs, swing):
    """Equivalent resistance of a device that moves a node through swing: 3/4 swing over its current at VDS = VDD/2."""
    return 0.75 * swing / (tables.id_w(device, vgs) * width)


def edge_time(resistance, capacitance):
    """10-90 % time of a node driven through a resistance."""
    return math.log(9) * resistance * capacitance


# settling of C_B

def m3_tau(ron_m3, c_b, c_boost):
    return ron_m3 * (c_b + c_boost)


def settling_ratio(k, t_off, tau):
    """Per cycle the error of C_B falls by k exp(-T_off / tau)."""
    return k * math.exp(-t_off / tau)


def tau_from_ratio(ratio, k, t_off):
    """The inverse of settling_ratio."""
    if not 0 < ratio < k:
        raise ValueError(f"a per-cycle ratio of {ratio:g} with k = {k:g} has no time constant")
    return -t_off / math.log(ratio / k)


# baseband bandwidth

def conduction_window(duty, period, rise, fall):
    """Share of the period in which the switch conducts, shortened by a quarter of the two gate edges."""
    window = duty - (rise + fall) / (4 * period)
    if window <= 0:
        raise ValueError(f"edges of {rise * 1e12:.0f} and {fall * 1e12:.0f} ps leave no conduction window")
    return window


def bandwidth(window, source, ron_value, f_lo, c_par, c_total):
    """f_3dB = (D / (R_S + Ron) + f_LO C_par) / (2 pi C_total), with D the conduction window as a share."""
    return (window / (source + ron_value) + f_lo * c_par) / (2 * math.pi * c_total)


def centred_c_bb(slow, fast, product):
    """C_BB that puts f_slow f_fast at product, each corner given as (conductance, MIM factor, fixed capacitance).

    (m_s C + X_s)(m_f C + X_f) = G_s G_f / (4 pi^2 product) is a quadratic in C with one positive root.
    """
    (g_s, m_s, x_s), (g_f, m_f, x_f) = slow, fast
    a = m_s * m_f
    b = m_s * x_f + m_f * x_s
    c = x_s * x_f - g_s * g_f / (4 * math.pi ** 2 * product)
    root = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    if root <= 0:
        raise ValueError("the fixed capacitance at BB alone puts the bandwidth below the window")
    return root


# POR divider

def por_trip(threshold, r_top, r_bot):
    """V_trip = V_th,comp (R_top + R_bot) / R_bot"""
    return threshold * (r_top + r_bot) / r_bot
