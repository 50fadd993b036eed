import pytest

from islotune import chip as chipfile
from islotune import cli

REFERENCE = {"name": "ref", "vin": 3.3, "cs": 100.0, "actuator_min": 0.5, "actuator_max": 4.0,
             "pulse": 250.0, "rate": 50.0}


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


@pytest.mark.parametrize("key", ["vin", "cs", "actuator_min", "actuator_max", "pulse", "rate", "name"])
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


@pytest.mark.parametrize("key", ["pulse", "rate", "vin", "load"])
@pytest.mark.parametrize("value", [0, -1.0])
def test_zero_or_negative_is_named(key, value):
    with pytest.raises(chipfile.ChipError) as error:
        parsed(**{key: value})
    assert error.value.key == key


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
    broken = tmp_path / "broken.toml"
    broken.write_text("cs = = 3\n")
    with pytest.raises(chipfile.ChipError) as error:
        chipfile.load(broken)
    assert error.value.key == "file"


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
