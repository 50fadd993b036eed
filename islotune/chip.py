"""Chip parameter files and their checks."""

import codecs
import functools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from islotune import devices, equations, sizing

ROOT = Path(__file__).resolve().parent.parent
LIMITS_FILE = ROOT / "signoff" / "dacea.limits.toml"

UNITS = {
    "vin": "V",
    "cs": "pF",
    "actuator_min": "pF",
    "actuator_max": "pF",
    "pulse": "ns",
    "rate": "kHz",
    "vbuf": "V",
    "load": "pF",
}
# PLAUSIBLE RANGES
# Each range spans no more than a factor of 1000, so that a value given in a unit a thousand times off
# (fF for pF, Hz for kHz, us for ns) or in farads falls outside it and is refused under its own key,
# before a check of two keys can blame the other one. vin and vbuf have bounds of their own below.
PLAUSIBLE = {
    "cs": (1.0, 1000.0),
    "actuator_min": (0.01, 10.0),
    "actuator_max": (0.01, 10.0),
    "pulse": (10.0, 10000.0),
    "rate": (1.0, 1000.0),
    "load": (0.1, 100.0),
}

# The electronics get the other half of the 1% nonlinearity row.
CURVATURE_BUDGET_PCT = 0.5

# Least V_B while tracking for which a PMOS-only hold switch, bulk at VBUF, still passes.
PMOS_PASS_MIN_V = 2.5

DEVICE_RATING_V = 5.5     # V, rating of the g5v0d10v5 devices
TABLE_AXES = {"vgs": "V_GS", "vsb": "V_SB", "vds": "V_DS", "vr": "reverse bias"}   # device table axes in messages

NAME_PATTERN = re.compile(r"[a-z][a-z0-9_]*")
VALUE_PATTERN = re.compile(r"\s*([-+0-9.eE]+)\s*([A-Za-z]*)\s*")


FILE = "file"              # key of a refusal of the chip file as a whole


class ChipError(ValueError):
    """A chip file that cannot be used; key names the entry at fault.

    A refusal of the whole file reads as a sentence about it, without the key, so that a caller
    that names the file names it once.
    """

    def __init__(self, key, message):
        super().__init__(message if key == FILE else f"{key}: {message}")
        self.key = key


@dataclass(frozen=True)
class Chip:
    name: str
    vin: float
    cs: float
    actuator_min: float
    actuator_max: float
    pulse: float
    rate: float
    vbuf: float
    load: float

    @property
    def period(self):
        """Pulse period in ns."""
        return 1e6 / self.rate

    @property
    def actuator_mid(self):
        return 0.5 * (self.actuator_min + self.actuator_max)


def _number(key, raw):
    if isinstance(raw, bool):
        raise ChipError(key, f"expected a number in {UNITS[key]}, got {raw!r}")
    if isinstance(raw, (int, float)):
        return float(raw)
    if not isinstance(raw, str):
        raise ChipError(key, f"expected a number in {UNITS[key]}, got {raw!r}")
    match = VALUE_PATTERN.fullmatch(raw)
    if not match:
        raise ChipError(key, f"cannot read {raw!r} as a number in {UNITS[key]}")
    number, unit = match.groups()
    if unit and unit != UNITS[key]:
        raise ChipError(key, f"unit {unit} given, the key is in {UNITS[key]}")
    try:
        return float(number)
    except ValueError:
        raise ChipError(key, f"cannot read {raw!r} as a number in {UNITS[key]}") from None


def _finite(key, raw):
    value = _number(key, raw)
    if not math.isfinite(value):
        raise ChipError(key, f"{raw!r} is not a finite number in {UNITS[key]}")
    return value


def _plausible(key, value):
    least, largest = PLAUSIBLE[key]
    unit = UNITS[key]
    if value < least:
        raise ChipError(key, f"{value:.12g} is under the least plausible value of {least:g} {unit} "
                             f"(the key is in {unit})")
    if value > largest:
        raise ChipError(key, f"{value:.12g} is over the largest plausible value of {largest:g} {unit} "
                             f"(the key is in {unit})")


def _shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


@functools.cache
def signoff_supply(path):
    """The vdd in V that every [[corner]] of the sign-off limits gives, which the benches apply to VBUF."""
    name = _shown(path)
    try:
        limits = tomllib.loads(Path(path).read_bytes().decode("utf-8"))
    except OSError as error:
        raise ChipError(name, f"cannot read the sign-off supply: {error.strerror}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ChipError(name, f"is not TOML: {error}") from None
    corners = limits.get("corner")
    if not isinstance(corners, list) or not corners:
        raise ChipError(name, "holds no [[corner]], so the sign-off supply is unknown")
    supplies = {}
    for number, corner in enumerate(corners, 1):
        label = corner.get("name", f"number {number}") if isinstance(corner, dict) else f"number {number}"
        vdd = corner.get("vdd") if isinstance(corner, dict) else None
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0.0:
            raise ChipError(name, f"corner {label} gives no positive vdd in V, got {vdd!r}")
        supplies[label] = float(vdd)
    if len(set(supplies.values())) > 1:
        listed = ", ".join(f"{label} {vdd:g} V" for label, vdd in supplies.items())
        raise ChipError(name, f"the corners disagree on vdd ({listed}), so the sign-off supply is unknown")
    return next(iter(supplies.values()))


@functools.cache
def _tables(path):
    return devices.load(path)


def _table_quantities(chip):
    """Every voltage that the sizing steps look up in the device tables.

    Each entry is the key charged, the quantity (None for the key itself), its value, its role in the
    block and the (table, axis) of each lookup. The keys' own voltages come first, so that a vin out
    of range is named before the vbuf - vin that it also moves.
    """
    v_b = chip.vin - equations.divider_difference(chip.vin, chip.cs, chip.actuator_max)
    drive = chip.vbuf - chip.vin
    low = sizing.SUPPLY_LOW * chip.vbuf - chip.vin
    return (
        ("vbuf", None, chip.vbuf, "the M2, M3 and inverter gate drive",
         (("ron_w", "vgs"), ("channel_charge", "vgs"), ("gate_cap", "vgs"))),
        ("vin", None, chip.vin, "the M1 pfet and M4 gate drive", (("ron_w", "vgs"), ("channel_charge", "vgs"))),
        ("vin", None, chip.vin, "the M1 nfet source-to-bulk voltage", (("ron_w", "vsb"),)),
        ("vin", None, chip.vin, "the off M3 drain voltage", (("ioff", "vds"),)),
        ("vin", None, chip.vin, "the M3 drain junction bias", (("junction", "vr"),)),
        ("vbuf", "vbuf - vin", drive, "the M1 nfet gate drive", (("ron_w", "vgs"),)),
        ("vbuf", "vbuf - vin", drive, "the M1 pfet and M4 well bias",
         (("ron_w", "vsb"), ("channel_charge", "vsb"), ("junction", "vr"))),
        ("vbuf", f"{sizing.SUPPLY_LOW:g} vbuf - vin", low, "the M1 nfet gate drive at the low supply", (("ron_w", "vgs"),)),
        ("vbuf", f"{sizing.SUPPLY_LOW:g} vbuf - vin", low, "the M1 pfet well bias at the low supply", (("ron_w", "vsb"),)),
        ("vbuf", "vbuf - V_B", chip.vbuf - v_b, "the M5 well bias", (("ron_w", "vsb"), ("channel_charge", "vsb"))),
        ("vin", "V_B while tracking", v_b, "the M5 gate drive", (("ron_w", "vgs"), ("channel_charge", "vgs"))),
    )


def _is_supply(vbuf, supply):
    return abs(vbuf - supply) <= 1e-9 * supply


def _check_table_ranges(chip, tables, supply):
    at_supply = _is_supply(chip.vbuf, supply)
    for key, quantity, value, role, lookups in _table_quantities(chip):
        shown = f"{value:g} V" if quantity is None else f"{quantity} = {value:g} V"
        # A bound on vbuf less another voltage is charged to vin once vbuf is the sign-off supply,
        # because vbuf can take no other value.
        if key == "vbuf" and quantity is not None and at_supply:
            key = "vin"
        for table, axis in lookups:
            least, largest = tables.span(table, axis)
            slack = 1e-9 * (largest - least)
            if value < least - slack:
                bound = f"under the least {TABLE_AXES[axis]} of {least:g} V"
            elif value > largest + slack:
                bound = f"over the largest {TABLE_AXES[axis]} of {largest:g} V"
            else:
                continue
            raise ChipError(key, f"{shown}, {role}, is {bound} measured in the device tables ({table} {axis})")


def parse(data, tables=None, supply=None):
    """Check a chip file's table and return a Chip.

    tables and supply default to the committed device tables and to the supply of LIMITS_FILE, each
    read once.
    """
    if not isinstance(data, dict):
        raise ChipError(FILE, "holds no table of keys")
    unknown = sorted(set(data) - set(UNITS) - {"name"})
    if unknown:
        raise ChipError(unknown[0], "unknown key")

    if "name" not in data:
        raise ChipError("name", "missing")
    name = data["name"]
    if not isinstance(name, str) or not NAME_PATTERN.fullmatch(name):
        raise ChipError("name", f"expected a lower-case identifier, got {name!r}")

    values = {}
    for key in UNITS:
        if key not in data:
            if key == "vbuf":
                supply = signoff_supply(LIMITS_FILE) if supply is None else supply
                values[key] = supply
                continue
            raise ChipError(key, "missing")
        value = _finite(key, data[key])
        if not value > 0.0:
            raise ChipError(key, f"must be positive, got {value:g} {UNITS[key]}")
        if key in PLAUSIBLE:
            _plausible(key, value)
        values[key] = value
    chip = Chip(name=name, **values)

    # RANGE AND TIMING
    # The ends are compared as the benches write them (%g, in pF). A range that prints as one value
    # gives equation (1) no span, and the curvature check below would then name cs.
    if not float(f"{chip.actuator_max:g}") > float(f"{chip.actuator_min:g}"):
        raise ChipError("actuator_max", f"{chip.actuator_max:g} pF is not above actuator_min {chip.actuator_min:g} pF")
    if chip.pulse > 0.1 * chip.period:
        raise ChipError("pulse", f"{chip.pulse:g} ns is longer than a tenth of the {chip.period:g} ns period")
    low = sizing.SUPPLY_LOW * chip.vbuf
    if low <= chip.vin:
        # charged to vin at the sign-off supply, as in the table checks
        supply = signoff_supply(LIMITS_FILE) if supply is None else supply
        if _is_supply(chip.vbuf, supply):
            raise ChipError("vin", f"{chip.vin:g} V is not below the low supply of {low:g} V, "
                                   f"{sizing.SUPPLY_LOW:g} of the sign-off supply of {chip.vbuf:g} V")
        raise ChipError("vbuf", f"{chip.vbuf:g} V gives a low supply of {low:g} V ({sizing.SUPPLY_LOW:g} vbuf), "
                                f"which is not above vin {chip.vin:g} V")

    # PMOS HOLD SWITCHES
    vb_track = chip.vin * chip.cs / (chip.cs + chip.actuator_max)
    if vb_track < PMOS_PASS_MIN_V:
        raise ChipError("vin", f"V_B falls to {vb_track:.3f} V while tracking, under the "
                               f"{PMOS_PASS_MIN_V:g} V that the PMOS hold switches pass")

    # CURVATURE OF EQUATION (1)
    with np.errstate(all="ignore"):
        curvature = equations.divider_nonlinearity(chip.vin, chip.cs, chip.actuator_min, chip.actuator_max)
    if not math.isfinite(curvature):
        raise ChipError("cs", f"cs = {chip.cs:g} pF with actuator_max = {chip.actuator_max:g} pF gives no finite "
                              f"curvature of equation (1)")
    if curvature > CURVATURE_BUDGET_PCT:
        raise ChipError("cs", f"cs = {chip.cs:g} pF with actuator_max = {chip.actuator_max:g} pF: equation (1) alone "
                              f"deviates {curvature:.3f}% of full scale from a line, over the "
                              f"{CURVATURE_BUDGET_PCT:g}% half of the nonlinearity budget")

    # SUPPLY
    if chip.vbuf > DEVICE_RATING_V:
        raise ChipError("vbuf", f"{chip.vbuf:g} V is over the {DEVICE_RATING_V:g} V rating of the g5v0d10v5 devices")
    supply = signoff_supply(LIMITS_FILE) if supply is None else supply
    _check_table_ranges(chip, _tables(devices.TABLE_FILE) if tables is None else tables, supply)
    if not _is_supply(chip.vbuf, supply):
        raise ChipError("vbuf", f"{chip.vbuf:g} V is not the sign-off supply of {supply:g} V, the vdd of every "
                                f"corner in {_shown(LIMITS_FILE)}, which the benches apply to VBUF and to R, D and H")
    return chip


def load(path, tables=None, supply=None):
    """Read and check a chip file, whose name must be its file's stem."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise ChipError(FILE, f"cannot be read ({error.strerror})") from None
    if raw.startswith(codecs.BOM_UTF8):
        raise ChipError(FILE, "starts with a UTF-8 byte order mark, which the TOML reader refuses "
                              "(save it as UTF-8 without one)")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ChipError(FILE, f"is not a text file (byte {error.start} is not UTF-8)") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ChipError(FILE, f"is not TOML ({error})") from None
    chip = parse(data, tables, supply)

    # Sign-off and its faults rebuild build/NAME from chips/NAME.toml, so a file of another stem would
    # replace that build with a block of other values.
    if chip.name != path.stem:
        raise ChipError("name", f"{chip.name!r} is not the file's stem {path.stem!r}, and build/{chip.name} "
                                f"must come from {chip.name}.toml only")
    return chip
