"""The spec file reader."""

import dataclasses
import json
import math
import os
import re
import tomllib

from . import kits


class SpecError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    nmos: str
    pmos: str
    vdd: float
    paths: int
    duty: float
    f_lo: float
    bb_bandwidth: float
    source_impedance: float
    trip_rise: tuple


KEYS = {
    "chip": ("name", "kit", "nmos", "pmos", "vdd"),
    "frontend": ("paths", "duty", "f_lo", "bb_bandwidth", "source_impedance"),
    "por": ("trip_rise",),
}

PATHS = 4

# The name becomes a file name under cells/, benches/ and sizing/, so it may
# hold no separator, dot or leading hyphen.
PLAIN_WORD = re.compile(r"[A-Za-z0-9][A-Za-z0-9_-]*")
BARE_KEY = re.compile(r"[A-Za-z0-9_-]+")

_ABSENT = object()


def shown(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        text = "[" + ", ".join(shown(item) for item in value) + "]"
    else:
        text = str(value)
    return text if len(text) <= 60 else text[:56] + " ..."


def key_name(*parts):
    return ".".join(part if BARE_KEY.fullmatch(part) else json.dumps(part) for part in parts)


class _Refusals:
    def __init__(self, path):
        self.path = path

    def __call__(self, key, reason, value=_ABSENT):
        if value is _ABSENT:
            return SpecError(f"{self.path}: {key}: {reason}")
        return SpecError(f"{self.path}: {key} = {shown(value)}: {reason}")

    def text(self, key, value):
        if not isinstance(value, str):
            raise self(key, "must be a string", value)
        return value

    def number(self, key, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise self(key, "must be a number", value)
        try:
            number = float(value)
        except OverflowError:
            number = math.inf
        if not math.isfinite(number):
            raise self(key, "must be a finite number", value)
        return number

    def positive(self, key, value):
        number = self.number(key, value)
        if number <= 0:
            raise self(key, "must be positive", value)
        return number


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not a TOML file (not UTF-8)") from None
    except ValueError as error:
        raise SpecError(f"{path}: not a TOML file ({' '.join(str(error).split())})") from None


def read(path):
    refuse = _Refusals(path)
    data = load(path)

    # tables and keys
    for table, entry in data.items():
        if table not in KEYS:
            raise refuse(key_name(table), "unknown table" if isinstance(entry, dict) else "unknown key")
    for table, names in KEYS.items():
        if table not in data:
            raise refuse(table, "missing table")
        if not isinstance(data[table], dict):
            raise refuse(table, "must be a table", data[table])
        for name in data[table]:
            if name not in names:
                raise refuse(key_name(table, name), "unknown key")
        for name in names:
            if name not in data[table]:
                raise refuse(key_name(table, name), "missing")
    chip, frontend, por = data["chip"], data["frontend"], data["por"]

    # single values
    name = refuse.text("chip.name", chip["name"])
    if not PLAIN_WORD.fullmatch(name):
        raise refuse("chip.name", "must be a plain word (letters, digits, _ and -) because it names output files", name)
    kit_name = refuse.text("chip.kit", chip["kit"])
    nmos = refuse.text("chip.nmos", chip["nmos"])
    pmos = refuse.text("chip.pmos", chip["pmos"])
    vdd = refuse.positive("chip.vdd", chip["vdd"])

    paths = frontend["paths"]
    refuse.number("frontend.paths", paths)
    if not isinstance(paths, int) or paths != PATHS:
        raise refuse("frontend.paths", f"must be {PATHS} in this release", paths)
    duty = refuse.number("frontend.duty", frontend["duty"])
    f_lo = refuse.positive("frontend.f_lo", frontend["f_lo"])
    bb_bandwidth = refuse.positive("frontend.bb_bandwidth", frontend["bb_bandwidth"])
    source_impedance = refuse.positive("frontend.source_impedance", frontend["source_impedance"])

    window = por["trip_rise"]
    if not isinstance(window, list) or len(window) != 2:
        raise refuse("por.trip_rise", "must be a pair [low, high] in V", window)
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in window):
        raise refuse("por.trip_rise", "must hold two numbers", window)
    try:
        low, high = (float(value) for value in window)
    except OverflowError:
        low = high = math.inf
    if not (math.isfinite(low) and math.isfinite(high)):
        raise refuse("por.trip_rise", "must hold two finite numbers", window)

    # kit and devices
    kit = kits.KITS.get(kit_name)
    if kit is None:
        raise refuse("chip.kit", f"unknown kit (known: {', '.join(kits.KITS)})", kit_name)
    if not kit.installed():
        root = os.environ.get("PDK_ROOT", "")
        raise refuse("chip.kit", f"not installed under PDK_ROOT ({root})" if root else "PDK_ROOT is not set", kit_name)
    for role, device, wanted in (("nmos", nmos, kit.nmos), ("pmos", pmos, kit.pmos)):
        if device != wanted:
            raise refuse(f"chip.{role}", f"must be the {role} of {kit.name} ({wanted})", device)

    # limits between keys
    rail = min(kit.rail(nmos), kit.rail(pmos))
    if vdd > rail:
        raise refuse("chip.vdd", f"must not exceed the nominal rail of {nmos} and {pmos} ({rail:g} V)", chip["vdd"])
    if duty != 1 / paths:
        raise refuse("frontend.duty", f"must be 1/paths ({1 / paths:g})", frontend["duty"])
    if f_lo < 10 * bb_bandwidth:
        raise refuse("frontend.f_lo", f"must be at least ten times frontend.bb_bandwidth ({10 * bb_bandwidth:g} Hz)",
                     frontend["f_lo"])
    if low <= 0:
        raise refuse("por.trip_rise", "must start above 0 V", window)
    if high <= low:
        raise refuse("por.trip_rise", "must be increasing", window)
    if high >= 0.95 * vdd:
        raise refuse("por.trip_rise", f"must end below 0.95 vdd ({0.95 * vdd:.6g} V)", window)

    return Spec(name=name, kit=kit_name, nmos=nmos, pmos=pmos, vdd=vdd, paths=paths, duty=duty, f_lo=f_lo,
                bb_bandwidth=bb_bandwidth, source_impedance=source_impedance, trip_rise=(low, high))
