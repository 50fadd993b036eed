import re
import tomllib
from pathlib import Path

import pytest

from islotune import chip as chipfile
from islotune import ports, render, sizing

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def reference():
    chip = chipfile.load(ROOT / "chips" / "ref.toml")
    steps = sizing.size(chip)
    return chip, steps, sizing.device_table(chip, steps)


def configured_ports(path):
    """The port order that the sign-off configuration gives its one cell."""
    cells = tomllib.loads(Path(path).read_text())["cell"]
    if len(cells) != 1 or "ports" not in cells[0]:
        raise ValueError(f"{path}: expected one [[cell]] with ports")
    return tuple(cells[0]["ports"].split())


def test_signoff_names_the_ports_in_table_order():
    assert configured_ports(ROOT / "signoff" / "dacea.toml") == ports.NAMES


def test_reading_the_configuration_fails_without_ports(tmp_path):
    broken = tmp_path / "dacea.toml"
    broken.write_text('[[cell]]\nname = "dacea_ref"\n')
    with pytest.raises(ValueError):
        configured_ports(broken)
    with pytest.raises(FileNotFoundError):
        configured_ports(tmp_path / "missing.toml")


def test_a_swapped_configuration_is_seen(tmp_path):
    swapped = list(ports.NAMES)
    swapped[6], swapped[7] = swapped[7], swapped[6]
    path = tmp_path / "dacea.toml"
    path.write_text(f'[[cell]]\nname = "dacea_ref"\nports = "{" ".join(swapped)}"\n')
    assert configured_ports(path) != ports.NAMES


def test_subcircuit_and_bench_follow_the_table(reference):
    subcircuit = re.search(r"^\.subckt dacea_ref (.*)$", render.netlist(*reference), re.MULTILINE)
    assert tuple(subcircuit.group(1).split()) == ports.NAMES
    for name in render.BENCHES:
        instance = re.search(r"^xdut (.*) dacea_ref$", render.bench(name, *reference), re.MULTILINE)
        assert tuple(instance.group(1).split()) == ports.BENCH_NETS, name


def test_bench_ties_only_the_ground_to_node_zero():
    assert [name for name, net in zip(ports.NAMES, ports.BENCH_NETS) if name != net] == ["VSS"]
    assert ports.BENCH_NETS.count("0") == 1


def test_readme_carries_the_table():
    assert ports.markdown() in (ROOT / "README.md").read_text()


def test_readme_says_what_the_datasheets_say_of_restart_and_supply_order():
    from islotune import datasheet
    section = (ROOT / "README.md").read_text().split("## Ports and views")[1].split("\n## ")[0]
    assert "The controls swing between VSS and VBUF. " + datasheet.RESTART in section
    assert ports.markdown() + "\n" + datasheet.SUPPLY_ORDER + "\n" in section


def test_every_port_has_a_side_and_a_lef_use():
    sides = {port.name: port.side for port in ports.PORTS}
    assert sides == {"VBUF": "top", "VIN": "top", "VSS": "bottom", "R": "left", "D": "left", "H": "left",
                     "VA": "left", "VB": "left", "VOUTP": "right", "VOUTN": "right"}
    uses = {port.name: port.lef_use for port in ports.PORTS}
    assert uses["VBUF"] == uses["VIN"] == "POWER" and uses["VSS"] == "GROUND"
    assert {port.lef_direction for port in ports.PORTS if port.direction == "input"} == {"INPUT"}
    assert {port.lef_direction for port in ports.PORTS if port.direction == "output"} == {"OUTPUT"}


def test_an_unknown_direction_fails():
    with pytest.raises(ValueError, match="sideways"):
        ports.Port("X", "sideways", "VBUF", "", "")
