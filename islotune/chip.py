"""Chip parameter files and their checks."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from islotune import equations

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
DEFAULTS = {"vbuf": 5.0, "load": 1.0}

# The electronics get the other half of the 1% nonlinearity row.
CURVATURE_BUDGET_PCT = 0.5

# Least V_B while tracking for which a PMOS-only hold switch, bulk at VBUF, still passes.
PMOS_PASS_MIN_V = 2.5

NAME_PATTERN = re.compile(r"[a-z][a-z0-9_]*")
VALUE_PATTERN = re.compile(r"\s*([-+0-9.eE]+)\s*([A-Za-z]*)\s*")


class ChipError(ValueError):
    """A chip file that cannot be used; key names the entry at fault."""

    def __init__(self, key, message):
        super().__init__(f"{key}: {message}")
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


def parse(data):
    """Check a chip file's table and return a Chip."""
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
            if key in DEFAULTS:
                values[key] = DEFAULTS[key]
                continue
            raise ChipError(key, "missing")
        value = _number(key, data[key])
        if not value > 0.0:
            raise ChipError(key, f"must be positive, got {value:g} {UNITS[key]}")
        values[key] = value
    chip = Chip(name=name, **values)

    # RANGE AND TIMING
    if chip.actuator_min >= chip.actuator_max:
        raise ChipError("actuator_max", f"{chip.actuator_max:g} pF is not above actuator_min {chip.actuator_min:g} pF")
    if chip.pulse > 0.1 * chip.period:
        raise ChipError("pulse", f"{chip.pulse:g} ns is longer than a tenth of the {chip.period:g} ns period")
    if chip.vbuf <= chip.vin:
        raise ChipError("vbuf", f"{chip.vbuf:g} V is not above vin {chip.vin:g} V")

    # PMOS HOLD SWITCHES
    vb_track = chip.vin * chip.cs / (chip.cs + chip.actuator_max)
    if vb_track < PMOS_PASS_MIN_V:
        raise ChipError("vin", f"V_B falls to {vb_track:.3f} V while tracking, under the "
                               f"{PMOS_PASS_MIN_V:g} V that the PMOS hold switches pass")

    # CURVATURE OF EQUATION (1)
    curvature = equations.divider_nonlinearity(chip.vin, chip.cs, chip.actuator_min, chip.actuator_max)
    if curvature > CURVATURE_BUDGET_PCT:
        raise ChipError("cs", f"cs = {chip.cs:g} pF with actuator_max = {chip.actuator_max:g} pF: equation (1) alone "
                              f"deviates {curvature:.3f}% of full scale from a line, over the "
                              f"{CURVATURE_BUDGET_PCT:g}% half of the nonlinearity budget")
    return chip


def load(path):
    """Read and check a chip file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChipError("file", f"cannot read {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ChipError("file", f"{path} is not TOML: {error}") from None
    return parse(data)
