import codecs
import copy
import dataclasses
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from islotune import chip as chipfile
from islotune import cli, devices, sizing

ROOT = Path(__file__).resolve().parent.parent

REFERENCE = {"name": "ref", "vin": 3.3, "cs": 100.0, "actuator_min": 0.5, "actuator_max": 4.0,
             "pulse": 250.0, "rate": 50.0, "load": 1.0}


def parsed(**changes):
    data = dict(REFERENCE)
    for key, value in changes.items():
        if value is None:
            data.pop(key)
        else:
            data[key] = value
    return chipfile.parse(data)


def test_reference_file_loads():
    chip = chipfile.load("chips/ref.toml")
    assert (chip.cs, chip.actuator_max, chip.vbuf, chip.load) == (100.0, 4.0, 5.0, 1.0)
    assert chip.period == pytest.approx(20000.0)


def test_second_chip_values_pass():
    chip = parsed(name="cs47", cs=47.0, actuator_min=1.0, actuator_max=2.0)
    assert chip.cs == 47.0


@pytest.mark.parametrize("key", ["vin", "cs", "actuator_min", "actuator_max", "pulse", "rate", "load", "name"])
def test_missing_key_is_named(key):
    with pytest.raises(chipfile.ChipError) as error:
        parsed(**{key: None})
    assert error.value.key == key


@pytest.mark.parametrize("value", ["abc", "1e", [100.0], True, "100 pF pF"])
def test_garbled_value_is_named(value):
    with pytest.raises(chipfile.ChipError) as error:
        parsed(cs=value)
    assert error.value.key == "cs"


def test_value_with_its_own_unit_is_read():
    assert parsed(cs="100 pF").cs == 100.0


def test_wrong_unit_is_named():
    with pytest.raises(chipfile.ChipError) as error:
        parsed(cs="100 nF")
    assert error.value.key == "cs"


@pytest.mark.parametrize("key", ["vin", "cs", "actuator_min", "actuator_max", "pulse", "rate", "vbuf", "load"])
@pytest.mark.parametrize("value", [0, -0.0, -1.0])
def test_zero_or_negative_is_named(key, value):
    with pytest.raises(chipfile.ChipError) as error:
        parsed(**{key: value})
    assert error.value.key == key
    assert "must be positive" in str(error.value)


# a millionth of the unit gets past the sign check and is refused under its own key, by its plausible
# range or, for vin and vbuf, by the bound of each that it meets first
@pytest.mark.parametrize("key, words", [("vin", "V_B falls"), ("cs", "under the least plausible value of 1 pF"),
                                        ("actuator_min", "under the least plausible value of 0.01 pF"),
                                        ("actuator_max", "under the least plausible value of 0.01 pF"),
                                        ("pulse", "under the least plausible value of 10 ns"),
                                        ("rate", "under the least plausible value of 1 kHz"),
                                        ("vbuf", "not above vin"), ("load", "under the least plausible value of 0.1 pF")])
def test_tiny_positive_value_is_named_under_its_own_key(key, words):
    with pytest.raises(chipfile.ChipError) as error:
        parsed(**{key: 1e-6})
    assert error.value.key == key
    assert words in str(error.value) and "must be positive" not in str(error.value)


def test_unknown_key_is_named():
    with pytest.raises(chipfile.ChipError) as error:
        parsed(cs_pf=100.0)
    assert error.value.key == "cs_pf"


def test_pulse_over_a_tenth_of_the_period():
    assert parsed(pulse=2000.0).pulse == 2000.0
    with pytest.raises(chipfile.ChipError) as error:
        parsed(pulse=2000.5)
    assert error.value.key == "pulse"


def test_actuator_range_must_rise():
    with pytest.raises(chipfile.ChipError) as error:
        parsed(actuator_min=4.0, actuator_max=0.5)
    assert error.value.key == "actuator_max"


@pytest.mark.parametrize("low, high", [(0.5, 0.5), (4.0, 4.0), ("4 pF", 4.0), (0.5, math.nextafter(0.5, 1.0)),
                                       (math.nextafter(4.0, 0.0), 4.0), (0.5, 0.5000004)],
                         ids=["equal_low", "equal_high", "equal_with_unit", "one_step_up", "one_step_down",
                              "equal_as_written"])
def test_actuator_range_that_does_not_rise_names_actuator_max(low, high):
    # Ends a float step apart gave equation (1) no span, and the curvature check named cs.
    with pytest.raises(chipfile.ChipError) as error:
        parsed(actuator_min=low, actuator_max=high)
    assert error.value.key == "actuator_max"
    assert "is not above actuator_min" in str(error.value)


@pytest.mark.parametrize("low, high", [(0.5, 0.500001), (3.99999, 4.0)])
def test_actuator_range_one_written_digit_wide_passes(low, high):
    chip = parsed(actuator_min=low, actuator_max=high)
    assert (chip.actuator_min, chip.actuator_max) == (low, high)


def test_vin_too_low_for_pmos_hold_switches():
    # V_B = vin * 100 / 104 while tracking; 2.5 V is reached at vin = 2.6 V
    assert parsed(vin=2.61).vin == 2.61
    with pytest.raises(chipfile.ChipError) as error:
        parsed(vin=2.59)
    assert error.value.key == "vin"


def test_series_capacitor_of_40_pf_is_over_the_curvature_bound():
    with pytest.raises(chipfile.ChipError) as error:
        parsed(cs=40.0)
    assert error.value.key == "cs"
    assert "actuator_max" in str(error.value)
    assert "1.205" in str(error.value)


def test_curvature_bound_edges():
    # equation (1) uses exactly half of the 1% budget at cs = 98.50 pF with a 0.5 to 4 pF actuator
    assert parsed(cs=98.55).cs == 98.55
    with pytest.raises(chipfile.ChipError) as error:
        parsed(cs=98.45)
    assert error.value.key == "cs"


def test_unreadable_and_non_toml_files(tmp_path):
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.load(tmp_path / "none.toml")
    assert error.value.key == "file"
    assert str(error.value) == "cannot be read (No such file or directory)"
    broken = tmp_path / "broken.toml"
    broken.write_text("cs = = 3\n")
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.load(broken)
    assert error.value.key == "file"
    assert str(error.value).startswith("is not TOML (")


def test_bad_file_writes_nothing_and_keeps_the_last_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    earlier = tmp_path / "build" / "ref"
    earlier.mkdir(parents=True)
    (earlier / "sizing.json").write_text("earlier build\n")
    bad = tmp_path / "ref.toml"
    bad.write_text("\n".join(f"{key} = {value!r}" for key, value in REFERENCE.items() if key != "cs")
                   .replace("'", '"') + "\n")
    assert cli.main(["build", str(bad)]) == 2
    message = capsys.readouterr().err.strip().splitlines()
    assert len(message) == 1 and "cs: missing" in message[0]
    assert (earlier / "sizing.json").read_text() == "earlier build\n"
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["ref"]


def _chip_text(**changes):
    data = {**REFERENCE, **changes}
    return "\n".join(f"{key} = {json.dumps(value)}" for key, value in data.items()) + "\n"


class _WideTables:
    """Device tables that measure every axis from 0 to 10 V, so that only the other checks bind."""

    def span(self, table, axis):
        return 0.0, 10.0


def _regridded(table, axis, least, largest):
    """The committed tables with one axis of one grid moved, for checks that read only the grid."""
    data = copy.deepcopy(devices.load().data)
    data["grid"][table][axis] = [least, largest]
    return devices.Tables(data)


# NON-FINITE VALUES AND UNREADABLE FILES
def test_binary_file_is_named(tmp_path):
    binary = tmp_path / "ref.toml"
    binary.write_bytes(bytes(range(256)))
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.load(binary)
    assert error.value.key == "file"
    assert str(error.value) == "is not a text file (byte 128 is not UTF-8)"


def test_control_characters_are_not_toml(tmp_path):
    text = tmp_path / "ref.toml"
    text.write_bytes(bytes(range(128)))
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.load(text)
    assert error.value.key == "file"


@pytest.mark.parametrize("line", ["cs = inf", "cs = -inf", "cs = nan", 'cs = "1e999"', 'cs = "1e999 pF"'])
def test_non_finite_value_in_a_file_is_named(tmp_path, line):
    path = tmp_path / "ref.toml"
    path.write_text(_chip_text().replace("cs = 100.0", line))
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.load(path)
    assert error.value.key == "cs"
    assert "finite" in str(error.value)


@pytest.mark.parametrize("key", ["vin", "cs", "actuator_max", "pulse", "rate", "vbuf", "load"])
@pytest.mark.parametrize("value", [float("inf"), float("nan"), "1e999"])
def test_non_finite_value_is_named(key, value):
    with pytest.raises(chipfile.ChipError) as error:
        parsed(**{key: value})
    assert error.value.key == key
    assert "finite" in str(error.value)


# VBUF
@pytest.mark.parametrize("vbuf, bound", [(12.0, "over the 5.5 V rating"), (5.51, "over the 5.5 V rating"),
                                         (5.5, "over the largest V_GS of 5 V"), (5.01, "over the largest V_GS of 5 V"),
                                         (4.77, "0.9 vbuf - vin = 0.993 V, the M1 nfet gate drive at the low supply, "
                                                "is under the least V_GS of 1 V"),
                                         (4.78, "not the sign-off supply of 5 V"),
                                         (4.99, "not the sign-off supply of 5 V"), (4.9, "not the sign-off supply of 5 V")])
def test_vbuf_past_a_bound_names_vbuf_and_that_bound(vbuf, bound):
    with pytest.raises(chipfile.ChipError) as error:
        parsed(vbuf=vbuf)
    assert error.value.key == "vbuf"
    assert bound in str(error.value)


def test_vbuf_inside_each_bound():
    assert parsed(vbuf=5.0).vbuf == 5.0
    assert parsed(vbuf="5 V").vbuf == 5.0

    # 5.49 V and 5.5 V fail only by the tables, 4.81 V and 4.99 V only by the supply
    for vbuf in (5.49, 5.5):
        with pytest.raises(chipfile.ChipError, match="largest V_GS of 5 V"):
            chipfile.parse({**REFERENCE, "vbuf": vbuf}, supply=vbuf)
        assert chipfile.parse({**REFERENCE, "vbuf": vbuf}, _WideTables(), vbuf).vbuf == vbuf
    for vbuf in (4.81, 4.99):
        with pytest.raises(chipfile.ChipError, match="sign-off supply"):
            parsed(vbuf=vbuf)
        assert chipfile.parse({**REFERENCE, "vbuf": vbuf}, supply=vbuf).vbuf == vbuf


def test_vbuf_past_a_bound_fails_whatever_the_later_checks_allow():
    with pytest.raises(chipfile.ChipError, match="5.5 V rating"):
        chipfile.parse({**REFERENCE, "vbuf": 5.51}, _WideTables(), 5.51)
    with pytest.raises(chipfile.ChipError, match="largest V_GS of 5 V"):
        chipfile.parse({**REFERENCE, "vbuf": 5.01}, supply=5.01)
    # with the supply at 4.77 V only vin can move, so the gate drive is charged to vin
    with pytest.raises(chipfile.ChipError, match="least V_GS of 1 V") as error:
        chipfile.parse({**REFERENCE, "vbuf": 4.77}, supply=4.77)
    assert error.value.key == "vin"


def test_vbuf_whose_low_supply_is_not_above_vin_names_vbuf():
    # 0.9 vbuf must stay above vin: 3.3 / 0.9 = 3.667 V
    for vbuf, low in ((3.3, "2.97"), (3.2, "2.88"), (3.66, "3.294")):
        with pytest.raises(chipfile.ChipError) as error:
            parsed(vbuf=vbuf)
        assert error.value.key == "vbuf"
        assert f"{vbuf:g} V gives a low supply of {low} V (0.9 vbuf), which is not above vin 3.3 V" in str(error.value)


def test_vbuf_just_above_vin_over_the_low_supply_gets_past_that_check():
    # the M1 nfet gate drive, vbuf - vin, is the next bound that 3.67 V meets
    with pytest.raises(chipfile.ChipError) as error:
        parsed(vbuf=3.67)
    assert error.value.key == "vbuf"
    assert "vbuf - vin = 0.37 V, the M1 nfet gate drive" in str(error.value)
    assert chipfile.parse({**REFERENCE, "vbuf": 3.67}, _WideTables(), 3.67).vbuf == 3.67


def test_vin_at_or_above_the_low_supply_names_vin():
    # vbuf is the supply and cannot move, so the bound is charged to vin as in the table checks
    for vin in (4.5, 5.0, 5.2):
        with pytest.raises(chipfile.ChipError) as error:
            parsed(vin=vin)
        assert error.value.key == "vin"
        assert f"{vin:g} V is not below the low supply of 4.5 V, 0.9 of the sign-off supply of 5 V" in str(error.value)
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.parse({**REFERENCE, "vbuf": 3.3}, _WideTables(), 3.3)
    assert error.value.key == "vin"
    assert chipfile.parse({**REFERENCE, "vin": 4.49}, _WideTables()).vin == 4.49


def test_vbuf_defaults_to_the_signoff_supply():
    assert parsed().vbuf == chipfile.signoff_supply(chipfile.LIMITS_FILE) == 5.0
    assert chipfile.parse(REFERENCE, supply=4.9).vbuf == 4.9


# VIN
def test_vin_past_and_inside_the_m1_nfet_source_bias():
    # vin is the M1 nfet's V_SB, measured up to 3.4 V, which binds before vbuf - vin reaches 1.5 V at 3.5 V
    assert parsed(vin=3.39).vin == 3.39
    assert parsed(vin=3.4).vin == 3.4
    for vin in (3.41, 3.51):
        with pytest.raises(chipfile.ChipError) as error:
            parsed(vin=vin)
        assert error.value.key == "vin"
        assert "over the largest V_SB of 3.4 V" in str(error.value)


def test_vin_past_and_inside_the_m1_nfet_gate_drive():
    tables = _regridded("ron_w", "vsb", 0.0, 5.0)
    assert chipfile.parse({**REFERENCE, "vin": 3.49}, tables).vin == 3.49
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.parse({**REFERENCE, "vin": 3.51}, tables)
    assert error.value.key == "vin"
    assert "0.9 vbuf - vin = 0.99 V, the M1 nfet gate drive at the low supply, is under the least V_GS of 1 V" in str(error.value)


@pytest.mark.parametrize("table, axis, least, largest", [("ron_w", "vgs", 3.4, 5.0), ("ron_w", "vsb", 0.0, 3.2),
                                                         ("channel_charge", "vgs", 3.4, 5.0), ("ioff", "vds", 0.5, 3.2),
                                                         ("junction", "vr", 0.0, 3.2)])
def test_vin_outside_each_table_that_reads_it_is_named(table, axis, least, largest):
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.parse(REFERENCE, _regridded(table, axis, least, largest))
    assert error.value.key == "vin"
    assert f"({table} {axis})" in str(error.value)


# the bound moved onto vin itself passes vin, and the gate drive axes then stop at a lower voltage
@pytest.mark.parametrize("table, axis, side, role, next_refusal", [
    ("ron_w", "vgs", "least", "the M1 pfet and M4 gate drive", "vbuf - vin = 1.7 V, the M1 nfet gate drive"),
    ("ron_w", "vsb", "largest", "the M1 nfet source-to-bulk voltage", None),
    ("channel_charge", "vgs", "least", "the M1 pfet and M4 gate drive", "V_B while tracking = 3.17308 V"),
    ("ioff", "vds", "largest", "the off M3 drain voltage", None),
    ("junction", "vr", "largest", "the M3 drain junction bias", None),
])
def test_vin_on_and_just_past_each_table_bound(table, axis, side, role, next_refusal):
    least, largest = devices.load().span(table, axis)

    def moved(edge):
        return _regridded(table, axis, edge, largest) if side == "least" else _regridded(table, axis, least, edge)

    with pytest.raises(chipfile.ChipError) as error:
        chipfile.parse(REFERENCE, moved(3.31 if side == "least" else 3.29))
    assert error.value.key == "vin"
    assert f"3.3 V, {role}, is" in str(error.value)
    if next_refusal is None:
        assert chipfile.parse(REFERENCE, moved(3.3)).vin == 3.3
        return
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.parse(REFERENCE, moved(3.3))
    assert error.value.key == "vin"
    assert next_refusal in str(error.value) and f"3.3 V, {role}" not in str(error.value)


# channel_charge vsb is the one axis that reads vbuf - vin and vbuf - V_B alone
@pytest.mark.parametrize("largest, quantity", [(1.55, "vbuf - vin = 1.6 V, the M1 pfet and M4 well bias"),
                                               (1.65, "vbuf - V_B = 1.72692 V, the M5 well bias")])
def test_well_bias_outside_the_tables_is_named(largest, quantity):
    tables = _regridded("channel_charge", "vsb", 0.0, largest)
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.parse({**REFERENCE, "vbuf": 4.9}, tables)
    assert error.value.key == "vbuf"
    assert f"{quantity}, is over the largest V_SB of {largest:g} V" in str(error.value)
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.parse({**REFERENCE, "vbuf": 4.9}, tables, 4.9)
    assert error.value.key == "vin"
    assert chipfile.parse({**REFERENCE, "vbuf": 4.9}, _regridded("channel_charge", "vsb", 0.0, 1.75), 4.9).vbuf == 4.9


# SIGN-OFF SUPPLY
def test_signoff_supply_is_read_from_every_corner(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("".join(f'[[corner]]\nname = "{name}"\nvdd = 4.9\n' for name in ("tt", "ss_cold")))
    assert chipfile.signoff_supply(path) == 4.9


@pytest.mark.parametrize("text, complaint", [
    ('kind = "analog"\n', "holds no [[corner]]"),
    ('[[corner]]\nname = "tt"\nvdd = 5.0\n[[corner]]\nname = "ss_cold"\nvdd = 4.5\n', "disagree on vdd"),
    ('[[corner]]\nname = "tt"\nvdd = 5.0\n[[corner]]\nname = "ss_cold"\n', "ss_cold gives no positive vdd"),
    ('[[corner]]\nname = "tt"\nvdd = "5 V"\n', "tt gives no positive vdd"),
    ('[[corner]]\nname = "tt"\nvdd = nan\n', "tt gives no positive vdd"),
    ("corner = = 5\n", "is not TOML"),
])
def test_garbled_limits_file_is_named(tmp_path, text, complaint):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.signoff_supply(path)
    assert error.value.key == str(path)
    assert complaint in str(error.value)


def test_missing_or_binary_limits_file_is_named(tmp_path):
    with pytest.raises(chipfile.ChipError, match="cannot read") as error:
        chipfile.signoff_supply(tmp_path / "none.toml")
    assert error.value.key == str(tmp_path / "none.toml")
    binary = tmp_path / "binary.toml"
    binary.write_bytes(bytes(range(256)))
    with pytest.raises(chipfile.ChipError, match="is not TOML") as error:
        chipfile.signoff_supply(binary)
    assert error.value.key == str(binary)


def test_chip_file_stops_on_a_limits_file_whose_corners_disagree(tmp_path, monkeypatch, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 5.0\n[[corner]]\nname = "ff_hot"\nvdd = 5.5\n')
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(chipfile, "LIMITS_FILE", limits)
    assert cli.main(["size", "chips/ref.toml"]) == 2
    message = capsys.readouterr().err.strip().splitlines()
    assert len(message) == 1 and str(limits) in message[0] and "disagree on vdd" in message[0]
    assert not (tmp_path / "build").exists()


# DEVICE TABLE RANGES INSIDE A STEP
def _step_name(number):
    return next(function.__name__ for step, _, function in sizing.STEPS if step == number)


def test_narrower_table_grid_stops_the_step_that_reads_it():
    data = copy.deepcopy(devices.load().data)
    data["grid"]["junction"]["vr"] = data["grid"]["junction"]["vr"][:7]   # 0 to 3 V
    for corner in data["corners"].values():
        for kind in corner["junction"].values():
            for field, values in kind.items():
                kind[field] = values[:7]
    with pytest.raises(sizing.SizingError) as error:
        sizing.size(parsed(), devices.Tables(data))
    assert error.value.step == 3
    assert _step_name(3) in str(error.value)
    assert "vr = 3.3 is outside the measured 0 to 3" in str(error.value)


@pytest.mark.parametrize("query, kind, step", [("ioff", None, 3), ("gate_cap", None, 4), ("channel_charge", "pfet", 5),
                                               ("pfet_dc", None, 6), ("res_sheet", None, 7)])
def test_table_range_error_in_a_step_names_that_step(monkeypatch, query, kind, step):
    chip = parsed()
    original = getattr(devices.Tables, query)

    def outside(self, *arguments, **keywords):
        if kind is None or arguments[0] == kind:
            raise devices.DeviceTableError(f"{query}: outside the measured grid")
        return original(self, *arguments, **keywords)

    monkeypatch.setattr(devices.Tables, query, outside)
    with pytest.raises(sizing.SizingError) as error:
        sizing.size(chip)
    assert error.value.step == step
    assert str(error.value) == f"step {step}: {_step_name(step)}: {query}: outside the measured grid"


def test_huge_series_capacitor_is_refused_by_its_range(capsys):
    with pytest.raises(chipfile.ChipError) as error:
        parsed(cs=1e308)
    assert error.value.key == "cs" and "over the largest plausible value of 1000 pF" in str(error.value)
    assert not capsys.readouterr().err


def test_curvature_that_is_not_finite_names_cs(monkeypatch):
    # equation (1) gave 0/0 at cs = 1e308 pF before the ranges, and a nan curvature once passed the bound
    monkeypatch.setattr(chipfile.equations, "divider_nonlinearity", lambda *arguments: float("nan"))
    with pytest.raises(chipfile.ChipError) as error:
        parsed()
    assert error.value.key == "cs" and "no finite curvature" in str(error.value)


def test_arithmetic_that_overflows_in_a_step_names_that_step():
    # a load this large is refused by the chip file, so the step's own guard is reached by a Chip made directly
    with pytest.raises(sizing.SizingError) as error:
        sizing.size(dataclasses.replace(parsed(), load=1e308))
    assert error.value.step == 6
    assert _step_name(6) in str(error.value)


# STAGING OF SIZE
def _earlier_build(root):
    earlier = root / "build" / "ref"
    (earlier / "benches").mkdir(parents=True)
    files = {"sizing.json": "earlier sizing\n", "dacea_ref.spice": "earlier netlist\n",
             "dacea_ref.gds": "earlier layout\n", "benches/reset.sp": "earlier bench\n"}
    for name, text in files.items():
        (earlier / name).write_text(text)
    return files


def _files(folder):
    return {str(path.relative_to(folder)): path.read_text() for path in folder.rglob("*") if path.is_file()}


def test_size_swaps_in_a_folder_that_holds_only_the_new_sizing(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    _earlier_build(tmp_path)
    path = tmp_path / "ref.toml"
    path.write_text(_chip_text(cs=120.0))
    assert cli.main(["size", str(path)]) == 0
    target = tmp_path / "build" / "ref"
    assert sorted(_files(target)) == ["sizing.json"]
    assert json.loads((target / "sizing.json").read_text())["chip"]["cs"] == 120.0
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["ref"]


@pytest.mark.parametrize("content, code", [(_chip_text(rate=5.0).encode(), 3),
                                           (_chip_text().replace("cs = 100.0", "cs = inf").encode(), 2),
                                           (bytes(range(256)), 2)], ids=["step_3", "inf", "binary"])
def test_failing_size_leaves_the_earlier_build_whole(tmp_path, monkeypatch, capsys, content, code):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    files = _earlier_build(tmp_path)
    path = tmp_path / "ref.toml"
    path.write_bytes(content)
    assert cli.main(["size", str(path)]) == code
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert _files(tmp_path / "build" / "ref") == files
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["ref"]


@pytest.mark.parametrize("content", [bytes(range(256)), _chip_text().replace("cs = 100.0", "cs = inf").encode()],
                         ids=["binary", "inf"])
def test_command_prints_one_line_and_no_traceback(tmp_path, content):
    path = tmp_path / "ref.toml"
    path.write_bytes(content)
    run = subprocess.run([sys.executable, "-m", "islotune", "size", str(path)], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 2
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in run.stderr
    assert lines[0].startswith(f"islotune: {path}: ") and lines[0].count(path.name) == 1


# PLAUSIBLE RANGES
# key, bound, a value just past it, and the other keys that let a value just inside pass every check
@pytest.mark.parametrize("key, bound, past, others", [
    ("cs", 1.0, 0.999, {"actuator_min": 0.01, "actuator_max": 0.02}),
    ("cs", 1000.0, 1000.1, {}),
    ("actuator_min", 0.01, 0.00999, {"cs": 1000.0}),
    ("actuator_max", 10.0, 10.01, {"cs": 1000.0}),
    ("pulse", 10.0, 9.99, {}),
    ("pulse", 10000.0, 10000.1, {"rate": 10.0}),
    ("rate", 1.0, 0.999, {}),
    ("rate", 1000.0, 1000.1, {"pulse": 100.0}),
    ("load", 0.1, 0.0999, {}),
    ("load", 100.0, 100.1, {}),
])
def test_value_on_and_just_past_each_plausible_bound(key, bound, past, others):
    assert getattr(parsed(**others, **{key: bound}), key) == bound
    with pytest.raises(chipfile.ChipError) as error:
        parsed(**others, **{key: past})
    assert error.value.key == key
    side = "under the least" if past < bound else "over the largest"
    unit = chipfile.UNITS[key]
    assert str(error.value) == f"{key}: {past:g} is {side} plausible value of {bound:g} {unit} (the key is in {unit})"


# the other actuator end cannot lie inside the range and past this one, so the range check
# passes it on and the rising-range check names actuator_max
@pytest.mark.parametrize("low, high, past", [(10.0, 10.0, {"actuator_min": 10.01, "actuator_max": 10.0}),
                                             (0.01, 0.01, {"actuator_min": 0.01, "actuator_max": 0.00999})])
def test_actuator_end_on_the_far_bound_meets_the_rising_range_check(low, high, past):
    with pytest.raises(chipfile.ChipError) as error:
        parsed(actuator_min=low, actuator_max=high)
    assert error.value.key == "actuator_max" and "is not above actuator_min" in str(error.value)
    with pytest.raises(chipfile.ChipError) as error:
        parsed(**past)
    named = "actuator_min" if past["actuator_min"] > 10.0 else "actuator_max"
    assert error.value.key == named and "plausible value" in str(error.value)


# the reference chip's values in another unit: F or fF for pF, s or us for ns, Hz or MHz for kHz
@pytest.mark.parametrize("key, value", [("cs", 100e-12), ("cs", 100e3), ("actuator_min", 0.5e-12),
                                        ("actuator_min", 500.0), ("actuator_max", 4e-12), ("actuator_max", 4e3),
                                        ("pulse", 250e-9), ("pulse", 0.25), ("pulse", 250e3), ("rate", 50e3),
                                        ("rate", 0.05), ("load", 1e-12), ("load", 1e3)])
def test_value_in_another_unit_is_named_under_its_own_key(key, value):
    with pytest.raises(chipfile.ChipError) as error:
        parsed(**{key: value})
    assert error.value.key == key
    assert "plausible value of" in str(error.value) and f"(the key is in {chipfile.UNITS[key]})" in str(error.value)


# NAME, LOAD AND ENCODING OF THE FILE
def test_name_that_is_not_the_stem_is_named(tmp_path):
    for stem in ("other", "Ref", "ref_2"):
        path = tmp_path / f"{stem}.toml"
        path.write_text(_chip_text())
        with pytest.raises(chipfile.ChipError) as error:
            chipfile.load(path)
        assert error.value.key == "name"
        assert f"'ref' is not the file's stem '{stem}'" in str(error.value)
    path = tmp_path / "other.toml"
    path.write_text(_chip_text(name="other"))
    assert chipfile.load(path).name == "other"


def test_byte_order_mark_is_named(tmp_path):
    path = tmp_path / "ref.toml"
    path.write_bytes(codecs.BOM_UTF8 + _chip_text().encode())
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.load(path)
    assert error.value.key == "file"
    assert str(error.value).startswith("starts with a UTF-8 byte order mark")
    path.write_bytes(codecs.BOM_UTF16_LE + _chip_text().encode("utf-16-le"))
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.load(path)
    assert str(error.value) == "is not a text file (byte 0 is not UTF-8)"


def test_every_committed_chip_file_gives_its_load_and_its_stem():
    paths = sorted((ROOT / "chips").glob("*.toml")) + sorted((ROOT / "tests" / "cases" / "envelope").glob("*.toml"))
    assert len(paths) >= 2 + 33
    for path in paths:
        data = tomllib.loads(path.read_text())
        assert "load" in data and data.get("name") == path.stem, path.name


# REFUSALS THROUGH THE COMMAND LINE
def _without(key):
    return "".join(line + "\n" for line in _chip_text().splitlines() if not line.startswith(f"{key} ="))


@pytest.mark.parametrize("command", ["size", "build"])
@pytest.mark.parametrize("stem, content, refusal", [
    ("other", _chip_text().encode(), "name: 'ref' is not the file's stem 'other'"),
    ("ref", _without("load").encode(), "load: missing"),
    ("ref", _chip_text(cs=100e-12).encode(), "cs: 1e-10 is under the least plausible value of 1 pF (the key is in pF)"),
    ("ref", _chip_text(rate=50000).encode(), "rate: 50000 is over the largest plausible value of 1000 kHz (the key is in kHz)"),
    ("ref", _chip_text(actuator_min=1e-300).encode(),
     "actuator_min: 1e-300 is under the least plausible value of 0.01 pF (the key is in pF)"),
    ("ref", codecs.BOM_UTF8 + _chip_text().encode(), "starts with a UTF-8 byte order mark"),
], ids=["name_not_stem", "no_load", "cs_in_farads", "rate_in_hertz", "actuator_min_tiny", "byte_order_mark"])
def test_refusal_names_its_key_once_and_keeps_the_last_build(tmp_path, monkeypatch, capsys, command, stem, content,
                                                             refusal):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    files = _earlier_build(tmp_path)
    path = tmp_path / f"{stem}.toml"
    path.write_bytes(content)
    assert cli.main([command, str(path)]) == 2
    printed = capsys.readouterr()
    lines = printed.err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"islotune: {path}: {refusal}"), printed.err
    assert lines[0].count(path.name) == 1 and not printed.out
    assert _files(tmp_path / "build" / "ref") == files
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["ref"]
