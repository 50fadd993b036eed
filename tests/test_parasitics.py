"""C_P at VB from the AC run of the extracted netlist, against a hand sum and against known capacitors."""

import math
import re
import shutil
import subprocess
import sys

import pytest

from islotune import chip as chipfile
from islotune import devices, parasitics, render

CASES = render.ROOT / "tests" / "cases"
# The AC run must agree with the hand sum within these ratios, so that a factor of 2 either way fails.
RATIO = (0.7, 1.4)
MOS = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np]fet)_g5v0d10v5 (.*)$", re.MULTILINE)
MIM = re.compile(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$", re.MULTILINE)
WIRE = re.compile(r"^C\S+ (\S+) (\S+) (\S+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def reference():
    return chipfile.load(render.ROOT / "chips" / "ref.toml")


def _values(text):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text)}


# REFERENCE CHIP, EXTRACTED
@pytest.fixture(scope="module")
def extracted(reference, tmp_path_factory):
    """Build the reference chip in a copy of the repository, extract it with signoff, and measure C_P."""
    for tool in ("magic", "ngspice", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    root = tmp_path_factory.mktemp("parasitics") / "root"
    shutil.copytree(render.ROOT, root, ignore=shutil.ignore_patterns("build", ".git", ".pytest_cache",
                                                                     "__pycache__", "*.egg-info"))
    build = subprocess.run([sys.executable, "-m", "islotune", "build", "chips/ref.toml"], cwd=root,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-1500:] + build.stderr[-1500:]
    netlist = parasitics.extract(reference, root / "build" / "ref", root=root)
    figures = parasitics.measure(reference, netlist, "tt", root / "run")
    return _merged(netlist.read_text()), figures


def _merged(text):
    """The netlist with the pieces of each net (VB__label4xt1 and the like, from "rc") named as the net."""
    return re.sub(r"\b(?!sky130_)(\w+?)__\w+", r"\1", text)


def _node(text):
    """VB and the hold node GB that the on switch M5 joins to it."""
    switch = [fields for fields in MOS.findall(text) if fields[1] == "H" and "VB" in (fields[0], fields[2])]
    assert len(switch) == 1, switch
    drain, _, source = switch[0][:3]
    return {"VB", source if drain == "VB" else drain}


def hand_sum(chip, text):
    """C_P in fF from the device tables and the C elements of the extracted netlist, term by term.

    In the track state M5 joins VB to the hold node GB, so the sum holds, on both nets:
    the junction of every diffusion at the tables' cap_area and cap_perimeter (per um of pd - W) at the
    reverse bias it sees, M5's on channel to H (gate_cap W L), the CHB MIM from the tables' density,
    and every C element to a net that is at AC ground. Left out are the follower M7's gate, whose source
    and bulk follow it, the C element from GB to VOUTN, which follows GB, and the gate overlaps of M3 to R
    and of M7 to VSS, which the tables do not hold. The overlaps make the AC run read about 20% high.
    """
    tables = devices.load()
    vb = parasitics.tracking_vb(chip)
    node = _node(text)
    terms = {"junctions": 0.0, "M5 channel": 0.0, "CHB": 0.0, "wires": 0.0}
    for drain, gate, source, bulk, kind, rest in MOS.findall(text):
        if node.isdisjoint({drain, source}):
            continue
        values = _values(rest)
        reverse = vb if kind == "nfet" else chip.vbuf - vb
        assert bulk == ("VSS" if kind == "nfet" else "VBUF"), (kind, bulk)
        junction = tables.junction(kind, "tt", reverse)
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal in node:
                terms["junctions"] += (values[area] * junction["cap_area"]
                                       + (values[perimeter] - values["w"]) * junction["cap_perimeter"])
        if gate == "H" and drain in node and source in node:
            terms["M5 channel"] += values["w"] * values["l"] * tables.gate_cap(kind, "tt", values["l"], vb, reverse)
    area, perimeter = tables.mim_density("tt")
    for top, bottom, rest in MIM.findall(text):
        if node & {top, bottom}:
            values = _values(rest)
            terms["CHB"] += area * values["w"] * values["l"] + perimeter * 2.0 * (values["w"] + values["l"])
    for first, second, value in WIRE.findall(text):
        if (first in node) != (second in node) and {first, second}.isdisjoint({"VA", "VOUTN"}):
            terms["wires"] += float(value)
    return {name: 1e15 * value for name, value in terms.items()}


def test_extracted_cp_agrees_with_the_hand_sum(reference, extracted):
    text, figures = extracted
    terms = hand_sum(reference, text)
    ratio = figures["cp_ff"] / sum(terms.values())
    print(f"C_P {figures['cp_ff']:.2f} fF by the AC run, hand sum", {name: round(value, 2) for name, value in terms.items()})
    assert RATIO[0] <= ratio <= RATIO[1], (figures, terms, ratio)


def test_extracted_cp_is_flat_and_gives_the_offset_of_equation_2(reference, extracted):
    _, figures = extracted
    assert figures["spread_pct"] <= 100.0 * parasitics.FLATNESS
    assert math.isclose(figures["offset_mv"], 1e3 * reference.vin * figures["cp_ff"] / (1e3 * reference.cs), rel_tol=1e-9)


def test_extracted_coupling_is_the_c_elements_from_vb_to_va(extracted):
    """Besides the C elements, only the followers couple VB to VA, by well under 0.01 fF at tt."""
    text, figures = extracted
    node = _node(text)
    joined = sum(float(value) for first, second, value in WIRE.findall(text)
                 if "VA" in (first, second) and node & {first, second})
    assert figures["c_vb_va_ff"] == pytest.approx(1e15 * joined, rel=0.01, abs=0.01)


def test_hand_sum_leaves_out_the_coupling_and_counts_each_net(reference):
    text = "\n".join(["X13 VB H gb VBUF sky130_fd_pr__pfet_g5v0d10v5 ad=0 pd=0.42 as=0 ps=0.42 w=0.42 l=0.5",
                      "C1 VB VSS 1e-15", "C2 gb VBUF 2e-15", "C3 VB gb 4e-15", "C4 VA VB 8e-15", "C5 gb VOUTN 16e-15"])
    assert hand_sum(reference, text)["wires"] == pytest.approx(3.0)


# KNOWN CAPACITORS
def test_known_capacitors_are_read_within_one_percent(reference, tmp_path):
    figures = parasitics.measure(reference, CASES / "parasitics_divider.spice", "tt", tmp_path)
    assert figures["cp_ff"] == pytest.approx(100.0, rel=0.01)
    assert figures["c_vb_va_ff"] == pytest.approx(50.0, rel=0.01)
    assert figures["offset_mv"] == pytest.approx(1e3 * reference.vin * 0.1 / reference.cs, rel=0.01)


@pytest.mark.parametrize("shape", ["area", "perimeter"])
def test_a_junction_with_no_c_element_is_read_from_its_diffusion(reference, tmp_path, shape):
    """Two drains on VB that differ only in ad, or only in pd, differ by the tables' junction."""
    def netlist(name, area, perimeter):
        path = tmp_path / f"{name}.spice"
        path.write_text(".subckt dacea_ref VSS VA VB\n"
                        f"X1 VB VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad={area:g} pd={perimeter:g} as=5 ps=11 w=10 l=1\n"
                        "C1 VA VSS 1f\n.ends dacea_ref\n")
        return parasitics.measure(reference, path, "tt", tmp_path / name)["cp_ff"]

    base = netlist("base", 100.0, 110.0)
    grown = netlist("grown", 200.0, 110.0) if shape == "area" else netlist("grown", 100.0, 210.0)
    expected = 1e15 * 100.0 * devices.load().junction("nfet", "tt", parasitics.tracking_vb(reference))[f"cap_{shape}"]
    assert grown - base == pytest.approx(expected, rel=0.03)


# FLATNESS LIMIT
# A series RC falls with frequency and a series LC rises; each is set just inside and just past 1%.
@pytest.mark.parametrize("element, value, flat", [("R", "1.5Meg", True), ("R", "1.7Meg", False),
                                                   ("L", "0.228", True), ("L", "0.284", False)])
def test_a_cp_that_moves_over_the_decade_is_refused(reference, tmp_path, element, value, flat):
    path = tmp_path / "series.spice"
    path.write_text(f".subckt dacea_ref VSS VA VB\n{element}1 VB mid {value}\nC1 mid VSS 100f\n.ends dacea_ref\n")
    if flat:
        assert parasitics.measure(reference, path, "tt", tmp_path / "run")["spread_pct"] < 1.0
    else:
        with pytest.raises(parasitics.ParasiticsError, match="moves"):
            parasitics.measure(reference, path, "tt", tmp_path / "run")


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("case, message", [("parasitics_missing.spice", "no extracted netlist"),
                                           ("parasitics_no_vb.spice", "no port VB"),
                                           ("parasitics_garbled.spice", "ngspice failed"),
                                           ("parasitics_bad_value.spice", "ngspice failed"),
                                           ("parasitics_open_vb.spice", "nothing in the netlist loads VB")])
def test_unusable_netlists_raise(reference, tmp_path, case, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.measure(reference, CASES / case, "tt", tmp_path)


def test_a_netlist_without_the_block_raises(reference, tmp_path):
    path = tmp_path / "other.spice"
    path.write_text((CASES / "parasitics_divider.spice").read_text().replace("dacea_ref", "dacea_cs47"))
    with pytest.raises(parasitics.ParasiticsError, match="no .subckt dacea_ref"):
        parasitics.measure(reference, path, "tt", tmp_path / "run")


def test_a_simulation_that_prints_nothing_raises(reference, tmp_path, monkeypatch):
    monkeypatch.setattr(parasitics, "simulate", lambda text, folder: {})
    with pytest.raises(parasitics.ParasiticsError, match="printed no c_vb_0"):
        parasitics.measure(reference, CASES / "parasitics_divider.spice", "tt", tmp_path)


@pytest.mark.parametrize("case", ["parasitics_missing.spice", "parasitics_no_vb.spice", "parasitics_garbled.spice",
                                  "parasitics_bad_value.spice"])
def test_command_exits_non_zero_and_names_the_failure(tmp_path, case):
    run = subprocess.run([sys.executable, "-m", "islotune.parasitics", "chips/ref.toml", "--netlist", str(CASES / case),
                          "--folder", str(tmp_path)],
                         cwd=render.ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert case in run.stderr or "ngspice" in run.stderr, run.stderr
    assert "fF" not in run.stdout
