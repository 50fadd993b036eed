import collections
import os
import re
import shutil
import subprocess

import pytest

from islotune import chip as chipfile
from islotune import ports, render, sizing

CHIPS = ("ref", "cs47")
INSTANCE = "xdut"
XSCHEM_TIMEOUT = 60       # s
# xschem ends a netlist run with this status when its net check finds an undriven node. Every net on
# an input pin is one in these testbenches, because a lab_pin label drives nothing.
UNDRIVEN_STATUS = 10

PIN = re.compile(r"B 5 (\S+) (\S+) (\S+) (\S+) \{([^{}]*)\}")
BOX = re.compile(r"P 4 5((?: \S+){10}) \{\}")
ATTRIBUTE = re.compile(r'(\w+)=(?:"([^"]*)"|(\S+))')

SAMPLE_NETLIST = """** sch_path: /tmp/tb.sch
**.subckt tb
xdut net_VA net_VB dacea_ref
**.ends

* expanding   symbol:  dacea_ref.sym # of pins=2
** sym_path: /tmp/dacea_ref.sym
.include /tmp/dacea_ref.spice
.end
"""


# PARSERS
def subckt_ports(netlist, top):
    """Ports of the one .subckt line of a netlist, in order."""
    lines = [line.split() for line in netlist.splitlines() if line.lower().startswith(".subckt")]
    if len(lines) != 1 or len(lines[0]) < 3 or lines[0][1] != top:
        raise ValueError(f"expected one .subckt {top} line with ports, found {lines}")
    return lines[0][2:]


def instance_nets(netlist, instance, cell):
    """Nets of the one line that places cell as instance in an xschem testbench netlist, in order.

    Every other line must be blank, a comment, an .include or .end, so that an empty .subckt written
    in place of the block's netlist is caught too.
    """
    found = []
    for number, line in enumerate(netlist.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words == [".end"]:
            continue
        if words[0].lower() == ".include" and len(words) == 2:
            continue
        if words[0] == instance and len(words) > 2 and words[-1] == cell:
            found.append(words[1:-1])
            continue
        raise ValueError(f"netlist line {number} is not understood: {line!r}")
    if len(found) != 1:
        raise ValueError(f"expected one {instance} line placing {cell}, found {len(found)}")
    return found[0]


def symbol_shape(text):
    """Pins of a symbol in file order, with their attributes and centres, and the box as (left, top, right, bottom)."""
    pins, boxes = [], []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            match = PIN.fullmatch(line)
            if not match:
                raise ValueError(f"pin line not understood: {line!r}")
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            pins.append({**attributes(match[5]), "x": (x1 + x2) / 2, "y": (y1 + y2) / 2})
        elif line.startswith("P 4 "):
            match = BOX.fullmatch(line)
            if not match:
                raise ValueError(f"box line not understood: {line!r}")
            corners = [float(value) for value in match[1].split()]
            boxes.append((min(corners[0::2]), min(corners[1::2]), max(corners[0::2]), max(corners[1::2])))
    if len(boxes) != 1:
        raise ValueError(f"expected one box, found {len(boxes)}")
    return pins, boxes[0]


def side_of(pin, box):
    """Side of the box that a pin lies beyond, or None. xschem's y axis points down."""
    left, top, right, bottom = box
    if top < pin["y"] < bottom:
        return "left" if pin["x"] < left else "right" if pin["x"] > right else None
    if left < pin["x"] < right:
        return "top" if pin["y"] < top else "bottom" if pin["y"] > bottom else None
    return None


def attributes(text):
    return {key: quoted or bare for key, quoted, bare in ATTRIBUTE.findall(text)}


def figures(text):
    """Attributes of the symbol's K block."""
    match = re.search(r"^K \{(.*?)^\}", text, re.DOTALL | re.MULTILINE)
    if not match:
        raise ValueError("symbol has no K block")
    return attributes(match[1])


# TESTBENCH
def bench_schematic(symbol_file, pins):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol_file}}} 0 0 0 0 {{name={INSTANCE}}}"]
    for number, pin in enumerate(pins, 1):
        lines.append(f"C {{devices/lab_pin.sym}} {pin['x']:g} {pin['y']:g} 0 {int(pin['x'] > 0)} "
                     f"{{name=l{number} sig_type=std_logic lab=net_{pin['name']}}}")
    return "\n".join(lines) + "\n"


def run_xschem(folder, arguments):
    """xschem run in batch in folder, with folder on its library path, no display and an empty home."""
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")
    (folder / "xschemrc").write_text(f"set XSCHEM_LIBRARY_PATH {{{folder}}}\n"
                                     "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library\n")
    home = folder / "home"
    home.mkdir(exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["HOME"] = str(home)
    command = [xschem, *arguments]
    result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    return command, result


def xschem_netlist(folder, symbol_file):
    """Netlist of a testbench in folder that places symbol_file with a label net_NAME on each pin."""
    pins, _ = symbol_shape((folder / symbol_file).read_text())
    (folder / "tb.sch").write_text(bench_schematic(symbol_file, pins))
    log = folder / "xschem.log"
    command, result = run_xschem(folder, ["-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"),
                                          "-o", str(folder), "--netlist_filename", "tb.spice", "-l", str(log),
                                          str(folder / "tb.sch")])
    report = log.read_text() if log.exists() else ""
    errors = {line for line in report.splitlines() if line.startswith("Error:")}
    undriven = {f"Error: undriven node: net_{pin['name']}" for pin in pins if pin.get("dir") == "in"}
    shown = f"{' '.join(command)}\n{result.stdout}{result.stderr}{report}"
    assert result.returncode in (0, UNDRIVEN_STATUS), shown
    assert (result.returncode == UNDRIVEN_STATUS) == bool(errors), shown
    assert errors <= undriven, shown
    netlist = folder / "tb.spice"
    assert netlist.exists(), shown
    return netlist.read_text()


def swapped(text, first, second):
    """The symbol with the pin boxes of first and second written in each other's place, numbers too."""
    lines = text.splitlines()
    where = {}
    for index, line in enumerate(lines):
        match = PIN.fullmatch(line)
        if match and attributes(match[5])["name"] in (first, second):
            where[attributes(match[5])["name"]] = index
    one, other = where[first], where[second]
    numbers = {index: re.search(r"sim_pinnumber=(\d+)", lines[index])[1] for index in (one, other)}
    lines[one], lines[other] = (re.sub(r"sim_pinnumber=\d+", f"sim_pinnumber={numbers[one]}", lines[other]),
                                re.sub(r"sim_pinnumber=\d+", f"sim_pinnumber={numbers[other]}", lines[one]))
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def chips():
    rendered = {}
    for name in CHIPS:
        chip = chipfile.load(render.ROOT / "chips" / f"{name}.toml")
        steps = sizing.size(chip)
        table = sizing.device_table(chip, steps)
        rendered[name] = {"chip": chip, "steps": steps, "top": render.top_name(chip),
                          "netlist": render.netlist(chip, steps, table), "symbol": render.symbol(chip, steps, table)}
    return rendered


def _place(folder, rendered, symbol_text=None):
    """The symbol written into folder, without the netlist that its spice_sym_def includes.

    xschem orders an instance's pins by the .subckt line of a netlist that spice_sym_def includes
    when it can read that file, so the netlist is left out to make xschem take the symbol's own order.
    """
    top = rendered["top"]
    (folder / f"{top}.sym").write_text(rendered["symbol"] if symbol_text is None else symbol_text)
    return f"{top}.sym"


# PIN ORDER THROUGH XSCHEM
@pytest.mark.parametrize("name", CHIPS)
def test_xschem_instance_follows_the_subcircuit_port_order(name, chips, tmp_path):
    rendered = chips[name]
    order = subckt_ports(rendered["netlist"], rendered["top"])
    assert tuple(order) == ports.NAMES
    netlist = xschem_netlist(tmp_path, _place(tmp_path, rendered))
    assert instance_nets(netlist, INSTANCE, rendered["top"]) == [f"net_{port}" for port in order]
    assert f".include {tmp_path / rendered['top']}.spice" in netlist.splitlines()


@pytest.mark.parametrize("numbered", [True, False], ids=["sim_pinnumber", "file_order"])
def test_xschem_sees_two_pins_written_in_swapped_order(numbered, chips, tmp_path):
    rendered = chips["ref"]
    text = swapped(rendered["symbol"], "VA", "VB")
    if not numbered:
        text = re.sub(r" sim_pinnumber=\d+", "", text)
    order = subckt_ports(rendered["netlist"], rendered["top"])
    netlist = xschem_netlist(tmp_path, _place(tmp_path, rendered, text))
    nets = instance_nets(netlist, INSTANCE, rendered["top"])
    assert nets != [f"net_{port}" for port in order]
    exchanged = ["VB" if port == "VA" else "VA" if port == "VB" else port for port in order]
    assert nets == [f"net_{port}" for port in exchanged]


# SYMBOL SHAPE
def test_xschem_saves_the_symbol_unchanged(chips, tmp_path):
    symbol_file = _place(tmp_path, chips["ref"])
    saved = tmp_path / "saved.sym"
    command, result = run_xschem(tmp_path, ["-q", "-x", "--rcfile", str(tmp_path / "xschemrc"), "--command",
                                            f"xschem load {{{tmp_path / symbol_file}}}; "
                                            f"xschem saveas {{{saved}}} symbol"])
    assert result.returncode == 0 and saved.exists(), f"{' '.join(command)}\n{result.stdout}{result.stderr}"
    assert saved.read_text() == chips["ref"]["symbol"]


@pytest.mark.parametrize("name", CHIPS)
def test_each_port_is_one_pin_on_its_side(name, chips):
    pins, box = symbol_shape(chips[name]["symbol"])
    assert collections.Counter(pin["name"] for pin in pins) == collections.Counter(ports.NAMES)
    assert [pin["name"] for pin in pins] == list(ports.NAMES)
    assert [int(pin["sim_pinnumber"]) for pin in pins] == list(range(1, len(ports.PORTS) + 1))
    by_name = {pin["name"]: pin for pin in pins}
    directions = {"input": "in", "output": "out"}
    for port in ports.PORTS:
        pin = by_name[port.name]
        assert side_of(pin, box) == port.side, port.name
        assert pin["dir"] == directions.get(port.direction, "inout"), port.name
        assert pin["x"] % 10 == 0 and pin["y"] % 10 == 0, port.name
        assert re.search(rf"^T \{{{port.name}\}} ", chips[name]["symbol"], re.MULTILINE), port.name

    # even spacing along each side
    for side in ("left", "right", "top", "bottom"):
        along = "y" if side in ("left", "right") else "x"
        offsets = sorted(by_name[port.name][along] for port in ports.PORTS if port.side == side)
        assert len({later - earlier for earlier, later in zip(offsets, offsets[1:])}) <= 1, side


@pytest.mark.parametrize("name", CHIPS)
def test_symbol_carries_the_cell_and_the_chip_figures(name, chips):
    rendered = chips[name]
    text, chip, steps = rendered["symbol"], rendered["chip"], rendered["steps"]
    assert text.startswith("v {xschem version=3.4.7 file_version=1.2}\n")
    values = figures(text)
    assert values["type"] == "subcircuit"
    assert values["format"] == "@name @pinlist @symname"
    assert values["template"] == "name=x1"
    assert values["chip"] == chip.name
    assert values["vin"] == f"{chip.vin:.3f}V" and values["cs"] == f"{chip.cs:.3f}pF"
    assert values["c_hold"] == f"{1e15 * steps['hold']['c_hold']:.1f}fF"
    assert values["i_follower"] == f"{1e6 * steps['follower']['current']:.3f}uA"
    for key in ("vbuf", "actuator_min", "actuator_max", "pulse", "rate"):
        assert re.fullmatch(r"\d+\.\d+[a-zA-Z]+", values[key]), key
    assert "T {@symname} " in text and "T {@name} " in text
    assert f"T {{generated by islotune from chips/{chip.name}.toml}} " in text


# FAILURES THE HELPERS MUST REPORT
def test_missing_xschem_fails_rather_than_skips(chips, tmp_path, monkeypatch):
    symbol_file = _place(tmp_path, chips["ref"])
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(pytest.fail.Exception, match="xschem is not on PATH"):
        xschem_netlist(tmp_path, symbol_file)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("xdut net_VA net_VB dacea_ref\n", ""),
    lambda text: text.replace("xdut net_VA net_VB dacea_ref\n", "xdut net_VA net_VB dacea_ref\n" * 2),
    lambda text: text.replace("dacea_ref\n", "dacea_cs47\n"),
    lambda text: text.replace("xdut net_VA net_VB dacea_ref", "xdut dacea_ref"),
    lambda text: text.replace(".include /tmp/dacea_ref.spice", ".subckt dacea_ref VA VB\n.ends"),
    lambda text: text.replace(".end\n", "R1 net_VA 0 1k\n.end\n"),
], ids=["missing", "twice", "other_cell", "no_nets", "empty_subckt", "stray_line"])
def test_netlist_parsing_is_strict(change):
    assert instance_nets(SAMPLE_NETLIST, INSTANCE, "dacea_ref") == ["net_VA", "net_VB"]
    with pytest.raises(ValueError):
        instance_nets(change(SAMPLE_NETLIST), INSTANCE, "dacea_ref")


def test_subckt_parsing_is_strict():
    assert subckt_ports(".subckt dacea_ref VA VB\n.ends\n", "dacea_ref") == ["VA", "VB"]
    for text in ("* no subcircuit\n", ".subckt dacea_cs47 VA VB\n", ".subckt dacea_ref\n",
                 ".subckt dacea_ref VA\n.subckt dacea_ref VB\n"):
        with pytest.raises(ValueError):
            subckt_ports(text, "dacea_ref")
