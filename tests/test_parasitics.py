"""C_P at VB from the hold-state AC run of the extracted netlist, against hand sums, known capacitors and the static bench."""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from islotune import chip as chipfile
from islotune import devices, parasitics, render, sizing

from benchrun import simulate

CASES = render.ROOT / "tests" / "cases"
# The AC run must agree with the hand sum within these ratios, so that a factor of 2 either way fails.
RATIO = (0.7, 1.4)
# The hold node must agree with its parts within 5%, so that leaving out M7's gate (11%) fails.
HOLD_NODE = (0.95, 1.05)
# Equation (2) offset against the static bench's divider intercept at tt, (a) alone and (b) with the
# schematic's injection share (0.794 - 0.320 mV) added. The reference block gave 0.937 mV against
# 1.484 mV, so 0.63 for (a) and 0.95 for (b). A C_P read twice as high gives 1.26 and 1.37 (1.58 if
# only the extracted one doubles), half as high 0.32 and 0.74 (0.64), and the old track-state 138.7 fF
# gives 3.08 and 3.40, so each fails both windows.
OFFSET_SHARE = (0.5, 1.0)
OFFSET_WITH_INJECTION = (0.8, 1.25)
MOS = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np]fet)_g5v0d10v5 (.*)$", re.MULTILINE)
MIM = re.compile(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$", re.MULTILINE)
WIRE = re.compile(r"^C\S+ (\S+) (\S+) (\S+)$", re.MULTILINE)
PORTS = re.compile(r"^\.subckt \S+ (.*)$", re.MULTILINE | re.IGNORECASE)


@pytest.fixture(scope="module")
def reference():
    return chipfile.load(render.ROOT / "chips" / "ref.toml")


@pytest.fixture(scope="module")
def sized(reference):
    steps = sizing.size(reference)
    return steps, sizing.device_table(reference, steps)


def _values(text):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text)}


# REFERENCE CHIP, EXTRACTED
@pytest.fixture(scope="module")
def extracted(reference, extracted_reference):
    """The reference chip built and extracted in a copy of the repository, and its C_P."""
    netlist = extracted_reference["netlist"]
    figures = parasitics.measure(reference, netlist, "tt", extracted_reference["root"] / "run")
    return {"text": _merged(netlist.read_text()), "netlist": netlist, "figures": figures,
            "printed": extracted_reference["printed"]}


def _merged(text):
    """The netlist with the pieces of each net (VB__label4xt1 and the like, from "rc") named as the net."""
    return re.sub(r"\b(?!sky130_)(\w+?)__\w+", r"\1", text)


def _hold_switch(text):
    """M5 as (kind, drain, source, values) and the hold node GB that it joins to VB while H is low."""
    switch = [fields for fields in MOS.findall(text) if fields[1] == "H" and "VB" in (fields[0], fields[2])]
    assert len(switch) == 1, switch
    drain, _, source, _, kind, rest = switch[0]
    return kind, drain, source, _values(rest), source if drain == "VB" else drain


def _wires(text, node, left_out):
    """C elements in fF from node to every net but those left out.

    A net that only C elements touch (a floating piece of metal) counts in series with its own
    capacitance to the other nets.
    """
    ports = {name for names in PORTS.findall(text) for name in names.split()}
    terminals = {word for line in text.splitlines() if line.startswith("X")
                 for word in line.split()[1:] if "=" not in word}
    elements = [(first, second, float(value)) for first, second, value in WIRE.findall(text)]
    joined, floating = 0.0, {}
    for first, second, value in elements:
        if node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        if other in left_out:
            continue
        if other in ports or other in terminals:
            joined += value
        else:
            floating[other] = floating.get(other, 0.0) + value
    for net, to_node in floating.items():
        rest = sum(value for first, second, value in elements
                   if net in (first, second) and node not in (first, second))
        joined += to_node * rest / (to_node + rest)
    return 1e15 * joined


def _device_run(body, names, folder):
    """Capacitance in fF into each named AC source (v + name) of a deck of single devices at tt."""
    frequency = f"{parasitics.FREQUENCY:g}"
    lines = ["* single devices for the hand sums", devices.header("tt").rstrip(), *body, ".control",
             f"ac lin 1 {frequency} {frequency}"]
    lines += [f"let c_{name} = -imag(i(v{name})) / (2 * pi * {frequency})" for name in names]
    lines += [f"print {' '.join('c_' + name for name in names)}", ".endc", ".end"]
    figures = parasitics.simulate("\n".join(lines) + "\n", folder)
    return {name: 1e15 * figures[f"c_{name}"] for name in names}


def _gate_overlaps(chip, text, folder):
    """The gate overlap in fF of every MOS on VB, from an AC run of each device alone at the bias of the hold run.

    Each device keeps its w and l and loses its diffusions (ad = pd = 0), so that its VB side reads only
    the overlap and fringe to its gate. The far side of M5 sits at V_B, which GB holds.
    """
    vb = parasitics.tracking_vb(chip)
    levels = {"VSS": 0.0, "R": 0.0, "D": 0.0, "H": chip.vbuf, "VBUF": chip.vbuf, "VIN": chip.vin}
    body, names = [], []
    for index, (drain, gate, source, bulk, kind, rest) in enumerate(MOS.findall(text)):
        if "VB" not in (drain, source):
            continue
        assert drain != source and gate in levels and bulk in levels, (drain, gate, source, bulk)
        values = _values(rest)
        nodes = []
        for position, net in (("d", drain), ("g", gate), ("s", source), ("b", bulk)):
            node = f"{position}{index}"
            if net == "VB":
                body.append(f"vm{index} {node} 0 dc {vb:.6f} ac 1")
            else:
                body.append(f"v{node} {node} 0 {levels.get(net, vb):.6f}")
            nodes.append(node)
        body.append(f"xm{index} {' '.join(nodes)} sky130_fd_pr__{kind}_g5v0d10v5 "
                    f"w={values['w']:g} l={values['l']:g} ad=0 as=0 pd=0 ps=0")
        names.append(f"m{index}")
    return sum(_device_run(body, names, folder).values())


def hand_sum(chip, text, folder):
    """C_P in fF in the hold state, term by term.

    M5 is off, so the sum covers VB alone:
    - junctions: every diffusion on VB at the tables' cap_area and cap_perimeter (per um of pd - W) at
      the reverse bias it sees, M5's VB side included
    - gate overlaps: M3 to R and M5 to H, from single-device runs, because the tables hold no gate
      below 0.5 V of V_GS. Without them the sum of the reference block is 1.5 times below the AC run.
    - wires: every C element from VB to another net but VA, whose coupling belongs to C_S
    """
    tables = devices.load()
    vb = parasitics.tracking_vb(chip)
    junctions = 0.0
    for drain, _, source, bulk, kind, rest in MOS.findall(text):
        if "VB" not in (drain, source):
            continue
        values = _values(rest)
        assert bulk == ("VSS" if kind == "nfet" else "VBUF"), (kind, bulk)
        junction = tables.junction(kind, "tt", vb if kind == "nfet" else chip.vbuf - vb)
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal == "VB":
                junctions += (values[area] * junction["cap_area"]
                              + (values[perimeter] - values["w"]) * junction["cap_perimeter"])
    return {"junctions": 1e15 * junctions, "gate overlaps": _gate_overlaps(chip, text, folder),
            "wires": _wires(text, "VB", {"VA"})}


def _follower_gate(chip, text, node, current, folder):
    """M7's gate in fF as its follower loads the hold node: its fingers alone, source and bulk fed by the
    follower current from VBUF, drain at VSS, gate at V_B with AC."""
    fingers = [fields for fields in MOS.findall(text) if fields[1] == node]
    outputs = {fields[3] for fields in fingers}
    assert fingers and len(outputs) == 1 and all(fields[4] == "pfet" for fields in fingers), fingers
    nets = {"VSS": "0", outputs.pop(): "out"}
    body = [f"vgate g 0 dc {parasitics.tracking_vb(chip):.6f} ac 1", f"vsupply supply 0 {chip.vbuf:g}",
            f"iload supply out {current:.6g}"]
    for index, (drain, _, source, _, _, rest) in enumerate(fingers):
        body.append(f"x{index} {nets[drain]} g {nets[source]} out sky130_fd_pr__pfet_g5v0d10v5 {rest}")
    return _device_run(body, ["gate"], folder)["gate"]


def hold_node_parts(chip, text, steps, folder):
    """What M5 joins to VB while H is low, in fF: CHB, M7's gate, M5's channel, and GB's own junction and wires.

    CHB is the MIM at the tables' density, M5's channel the tables' gate_cap over W L, and M7's gate a
    single-device run. GB's C elements to VOUTN are left out, because VOUTN follows GB.
    """
    tables = devices.load()
    vb = parasitics.tracking_vb(chip)
    kind, drain, _, values, node = _hold_switch(text)
    reverse = chip.vbuf - vb
    junction = tables.junction(kind, "tt", reverse)
    area, perimeter = ("ad", "pd") if drain == node else ("as", "ps")
    parts = {"CHB": 0.0,
             "M7 gate": _follower_gate(chip, text, node, steps["follower"]["current"], folder),
             "M5 channel": 1e15 * values["w"] * values["l"] * tables.gate_cap(kind, "tt", values["l"], vb, reverse),
             "GB junction": 1e15 * (values[area] * junction["cap_area"]
                                    + (values[perimeter] - values["w"]) * junction["cap_perimeter"]),
             "GB wires": _wires(text, node, {"VB", "VOUTN"})}
    mim_area, mim_perimeter = tables.mim_density("tt")
    for top, bottom, rest in MIM.findall(text):
        if node in (top, bottom):
            assert {top, bottom} == {node, "VSS"}, (top, bottom)
            plate = _values(rest)
            parts["CHB"] += 1e15 * (mim_area * plate["w"] * plate["l"] + mim_perimeter * 2.0 * (plate["w"] + plate["l"]))
    return parts


def test_extracted_cp_agrees_with_the_hand_sum(reference, extracted, tmp_path):
    figures = extracted["figures"]
    terms = hand_sum(reference, extracted["text"], tmp_path)
    ratio = figures["cp_ff"] / sum(terms.values())
    print(f"C_P {figures['cp_ff']:.2f} fF by the AC run, hand sum", {name: round(value, 2) for name, value in terms.items()},
          f"ratio {ratio:.3f}")
    assert RATIO[0] <= ratio <= RATIO[1], (figures, terms, ratio)


def test_track_state_adds_the_hold_node(reference, extracted, sized, tmp_path):
    figures = extracted["figures"]
    parts = hold_node_parts(reference, extracted["text"], sized[0], tmp_path)
    ratio = figures["hold_node_ff"] / sum(parts.values())
    print(f"hold node {figures['hold_node_ff']:.2f} fF by the AC runs, parts",
          {name: round(value, 2) for name, value in parts.items()}, f"ratio {ratio:.3f}")
    assert HOLD_NODE[0] <= ratio <= HOLD_NODE[1], (figures, parts, ratio)
    assert figures["track_ff"] == pytest.approx(figures["cp_ff"] + figures["hold_node_ff"], rel=1e-12)


def test_build_prints_the_hold_state_cp_and_the_hold_node_apart(extracted):
    figures, printed = extracted["figures"], extracted["printed"]
    cp = re.search(r"C_P at VB, hold, tt +([0-9.]+) fF", printed)
    node = re.search(r"hold node through M5 +([0-9.]+) fF .*not part of C_P", printed)
    offset = re.search(r"offset V_A C_P / C_S +([0-9.]+) mV", printed)
    assert cp and node and offset, printed
    assert float(cp[1]) == pytest.approx(figures["cp_ff"], abs=0.005)
    assert float(node[1]) == pytest.approx(figures["hold_node_ff"], abs=0.005)
    assert float(offset[1]) == pytest.approx(figures["offset_mv"], abs=0.0005)
    assert float(cp[1]) < figures["track_ff"] - 0.5 * figures["hold_node_ff"]
    assert f"{figures['track_ff']:.2f}" not in printed


def test_extracted_cp_is_flat_and_gives_the_offset_of_equation_2(reference, extracted):
    figures = extracted["figures"]
    assert figures["spread_pct"] <= 100.0 * parasitics.FLATNESS
    assert figures["track_spread_pct"] <= 100.0 * parasitics.FLATNESS
    assert math.isclose(figures["offset_mv"], 1e3 * reference.vin * figures["cp_ff"] / (1e3 * reference.cs), rel_tol=1e-9)


def test_extracted_coupling_is_the_c_elements_from_vb_to_va(extracted):
    """With M4 and M5 off, nothing but C elements couples VB to VA."""
    joined = sum(float(value) for first, second, value in WIRE.findall(extracted["text"]) if {first, second} == {"VA", "VB"})
    assert extracted["figures"]["c_vb_va_ff"] == pytest.approx(1e15 * joined, rel=0.01, abs=0.01)


def test_wires_leave_out_the_named_nets_and_put_a_floating_net_in_series():
    text = "\n".join([".subckt dacea_ref VSS VA VB R H VBUF",
                      "X13 VB H gb VBUF sky130_fd_pr__pfet_g5v0d10v5 ad=0 pd=0.42 as=0 ps=0.42 w=0.42 l=0.5",
                      "C1 VB VSS 1e-15", "C2 gb VBUF 2e-15", "C3 VB gb 4e-15", "C4 VA VB 8e-15",
                      "C5 VB float 2e-15", "C6 float VB 1e-15", "C7 float VSS 4e-15", "C8 R float 2e-15",
                      ".ends dacea_ref"])
    assert _wires(text, "VB", {"VA"}) == pytest.approx(1.0 + 4.0 + 3.0 * 6.0 / 9.0)
    assert _wires(text, "gb", {"VB"}) == pytest.approx(2.0)


# EQUATION (2) AGAINST THE STATIC BENCH
@pytest.fixture(scope="module")
def intercepts(reference, sized, extracted, tmp_path_factory):
    """The static bench's divider intercept on the extracted and the schematic netlist, and the schematic's C_P."""
    steps, table = sized
    folder = tmp_path_factory.mktemp("intercepts")
    schematic = folder / f"{render.top_name(reference)}.spice"
    schematic.write_text(render.netlist(reference, steps, table))
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {"extracted": pool.submit(simulate, folder / "extracted", reference, steps, table, "static",
                                         netlist=extracted["netlist"].read_text()),
                "schematic": pool.submit(simulate, folder / "schematic", reference, steps, table, "static")}
        figures = {name: run.result()["divider_intercept_mv"] for name, run in runs.items()}
    figures["schematic_offset_mv"] = parasitics.measure(reference, schematic, "tt", folder / "parasitics")["offset_mv"]
    return figures


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed in tests/misses.md: equation (2) is just under half of the intercept")
def test_equation_2_offset_agrees_with_the_static_divider_intercept(extracted, intercepts):
    """The intercept also holds the offset that M3's channel charge leaves on VB when R falls, which is positive."""
    offset = extracted["figures"]["offset_mv"]
    injection = intercepts["schematic"] - intercepts["schematic_offset_mv"]
    share = offset / intercepts["extracted"]
    with_injection = (offset + injection) / intercepts["extracted"]
    print(f"equation (2) offset {offset:.3f} mV, divider intercept {intercepts['extracted']:.3f} mV extracted and "
          f"{intercepts['schematic']:.3f} mV schematic, schematic offset {intercepts['schematic_offset_mv']:.3f} mV, "
          f"ratios {share:.3f} and {with_injection:.3f}")
    assert OFFSET_SHARE[0] <= share <= OFFSET_SHARE[1], (offset, intercepts)
    assert OFFSET_WITH_INJECTION[0] <= with_injection <= OFFSET_WITH_INJECTION[1], (offset, injection, intercepts)


# KNOWN CAPACITORS
def test_known_capacitors_are_read_within_one_percent(reference, tmp_path):
    figures = parasitics.measure(reference, CASES / "parasitics_divider.spice", "tt", tmp_path)
    assert figures["cp_ff"] == pytest.approx(100.0, rel=0.01)
    assert figures["c_vb_va_ff"] == pytest.approx(50.0, rel=0.01)
    assert figures["offset_mv"] == pytest.approx(1e3 * reference.vin * 0.1 / reference.cs, rel=0.01)
    assert figures["hold_node_ff"] == pytest.approx(0.0, abs=0.01)


def test_a_capacitor_behind_the_hold_switch_is_left_out_of_cp(reference, tmp_path):
    """100 fF behind an M5-sized switch is seen only with H low, and 20 fF on VB in both states."""
    path = tmp_path / "switch.spice"
    path.write_text(".subckt dacea_ref VBUF VSS H VA VB\n"
                    "X1 VB H gb VBUF sky130_fd_pr__pfet_g5v0d10v5 ad=0 pd=0 as=0 ps=0 w=0.42 l=0.5\n"
                    "C1 gb VSS 100f\nC2 VB VSS 20f\n.ends dacea_ref\n")
    figures = parasitics.measure(reference, path, "tt", tmp_path / "run")
    assert figures["cp_ff"] == pytest.approx(20.0, abs=0.5)
    assert figures["hold_node_ff"] == pytest.approx(100.0, rel=0.02)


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
    figures = parasitics.measure(reference, path, "tt", tmp_path / "run")
    assert (figures["spread_pct"] < 1.0) == flat
    if flat:
        parasitics.check_flat(figures["spread_pct"])
    else:
        with pytest.raises(parasitics.ParasiticsError, match="moves"):
            parasitics.check_flat(figures["spread_pct"])


# HOLD-STATE READING
def _answers(hold_last, coupling_last=50.1):
    """A stand-in for ngspice that answers every figure that the deck computes, in F.

    C_P reads 100 fF and the VB to VA coupling 50 fF in the hold run at every frequency but 100 kHz,
    where they read hold_last and coupling_last fF. The track run reads 200 and 50 fF throughout.
    """
    def simulate(text, folder):
        figures = {}
        for name, frequency in re.findall(r"^let (\w+) = .*\(2 \* pi \* ([0-9.e+]+)\)$", text, re.MULTILINE):
            match = re.fullmatch(r"c_vb_(va_)?(hold|track)_\d+", name)
            assert match, name
            coupling, state = match.groups()
            last = state == "hold" and float(frequency) == 1e5
            cp = hold_last if last else 100.0 if state == "hold" else 200.0
            between = coupling_last if last else 50.0
            figures[name] = 1e-15 * (between if coupling else cp + between)
        return figures

    return simulate


@pytest.mark.parametrize("hold_last", [100.3, 99.7])
def test_hold_state_cp_is_read_at_the_top_of_the_decade(reference, tmp_path, monkeypatch, hold_last):
    # offset 3.3 V * C_P / 100 pF, the hold node 200 fF less C_P, and a spread of 0.3 fF over C_P
    monkeypatch.setattr(parasitics, "simulate", _answers(hold_last))
    figures = parasitics.measure(reference, CASES / "parasitics_divider.spice", "tt", tmp_path)
    assert figures["cp_ff"] == pytest.approx(hold_last, rel=1e-9, abs=0.0)
    assert figures["c_vb_va_ff"] == pytest.approx(50.1, rel=1e-9, abs=0.0)
    assert figures["offset_mv"] == pytest.approx(3.3 * hold_last / 100.0, rel=1e-9, abs=0.0)
    assert figures["hold_node_ff"] == pytest.approx(200.0 - hold_last, rel=1e-9, abs=0.0)
    assert figures["spread_pct"] == pytest.approx(100.0 * 0.3 / hold_last, rel=1e-6, abs=0.0)
    assert figures["frequency_hz"] == 1e5


def test_hold_state_cp_that_is_not_a_number_raises(reference, tmp_path, monkeypatch):
    monkeypatch.setattr(parasitics, "simulate", _answers(math.nan))
    with pytest.raises(parasitics.ParasiticsError, match="not finite in the hold state"):
        parasitics.measure(reference, CASES / "parasitics_divider.spice", "tt", tmp_path)


def test_hold_state_cp_missing_at_the_top_of_the_decade_raises(reference, tmp_path, monkeypatch):
    answers = _answers(100.3)

    def simulate(text, folder):
        figures = answers(text, folder)
        top = re.findall(r"^let (c_vb_hold_\d+) = .*\(2 \* pi \* 100000\)$", text, re.MULTILINE)
        assert len(top) == 1, top
        return {name: value for name, value in figures.items() if name != top[0]}

    monkeypatch.setattr(parasitics, "simulate", simulate)
    with pytest.raises(parasitics.ParasiticsError, match="printed no c_vb_hold_"):
        parasitics.measure(reference, CASES / "parasitics_divider.spice", "tt", tmp_path)


# A series R and 100 fF read 100 / (1 + (2 pi f R 100 fF)^2) fF. On VB alone the spread from 10 to 100 kHz
# is 0.94% at 1.55 Mohm and 1.06% at 1.65 Mohm. Behind the hold switch with 20 fF on VB, only the track
# state sees it, and the spread is 0.94% at 1.7 Mohm and 1.05% at 1.8 Mohm (the switch adds about 0.02%).
@pytest.mark.parametrize("resistor, spread", [("1.55Meg", 0.939), ("1.65Meg", 1.064)])
def test_hold_state_spread_past_the_window_is_printed_and_refused_by_the_flat_check(reference, tmp_path, resistor,
                                                                                    spread):
    path = tmp_path / "series.spice"
    path.write_text(f".subckt dacea_ref VSS VA VB\nR1 VB mid {resistor}\nC1 mid VSS 100f\n.ends dacea_ref\n")
    figures = parasitics.measure(reference, path, "tt", tmp_path / "run")
    assert figures["spread_pct"] == pytest.approx(spread, abs=0.03)
    printed = parasitics.summary(reference, figures)
    if spread < 100.0 * parasitics.FLATNESS:
        parasitics.check_flat(figures["spread_pct"])
        assert "C_P, rough" not in printed
    else:
        with pytest.raises(parasitics.ParasiticsError, match=rf"moves {spread:.2f}% .* in the hold state"):
            parasitics.check_flat(figures["spread_pct"])
        assert re.search(rf"C_P, rough +the hold-state reading moves {spread:.2f}% from 1e\+04 to 1e\+05 Hz", printed)


@pytest.mark.parametrize("resistor, spread", [("1.55Meg", 0.939), ("1.65Meg", 1.064)])
def test_flat_check_reads_the_build_s_own_run(reference, tmp_path, resistor, spread):
    """The check that make signoff runs after the build, on the build's C_P run and with no new simulation."""
    path = tmp_path / "series.spice"
    path.write_text(f".subckt dacea_ref VSS VA VB\nR1 VB mid {resistor}\nC1 mid VSS 100f\n.ends dacea_ref\n")
    parasitics.measure(reference, path, "tt", tmp_path / "build" / "ref" / "parasitics")
    if spread < 100.0 * parasitics.FLATNESS:
        assert parasitics.check_build(reference, tmp_path)["hold"] == pytest.approx(spread, abs=0.03)
    else:
        with pytest.raises(parasitics.ParasiticsError, match="in the hold state"):
            parasitics.check_build(reference, tmp_path)


def test_flat_check_without_a_c_p_run_fails(reference, tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="parasitics.log is missing"):
        parasitics.check_build(reference, tmp_path)


def test_flat_check_of_a_garbled_run_fails(reference, tmp_path):
    folder = tmp_path / "build" / "ref" / "parasitics"
    folder.mkdir(parents=True)
    (folder / "parasitics.log").write_text("c_vb_hold_0 = 1e-14\nnothing else\n")
    with pytest.raises(parasitics.ParasiticsError, match="printed no"):
        parasitics.check_build(reference, tmp_path)


@pytest.mark.parametrize("resistor, spread", [("1.7Meg", 0.939), ("1.8Meg", 1.053)])
def test_track_state_spread_past_the_window_is_printed_and_stops_nothing(reference, tmp_path, resistor, spread):
    """The track-state reading only gives the hold node, which nothing is computed from."""
    path = tmp_path / "switch.spice"
    path.write_text(".subckt dacea_ref VBUF VSS H VA VB\n"
                    "X1 VB H gb VBUF sky130_fd_pr__pfet_g5v0d10v5 ad=0 pd=0 as=0 ps=0 w=0.42 l=0.5\n"
                    f"R1 gb mid {resistor}\nC1 mid VSS 100f\nC2 VB VSS 20f\n.ends dacea_ref\n")
    figures = parasitics.measure(reference, path, "tt", tmp_path / "run")
    printed = parasitics.summary(reference, figures)
    assert figures["spread_pct"] < 0.01
    assert figures["track_spread_pct"] == pytest.approx(spread, abs=0.03)
    assert figures["cp_ff"] == pytest.approx(20.0, abs=0.5)
    rough = re.search(r"hold node, rough +the track-state reading moves ([0-9.]+)% from 1e\+04 to 1e\+05 Hz", printed)
    if spread < 100.0 * parasitics.FLATNESS:
        assert rough is None and "hold node, rough" not in printed, printed
    else:
        assert rough and float(rough[1]) == pytest.approx(figures["track_spread_pct"], abs=0.005), printed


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
    with pytest.raises(parasitics.ParasiticsError, match="printed no c_vb_hold_0"):
        parasitics.measure(reference, CASES / "parasitics_divider.spice", "tt", tmp_path)


def test_a_simulation_that_prints_only_the_hold_state_raises(reference, tmp_path, monkeypatch):
    run = parasitics.simulate
    monkeypatch.setattr(parasitics, "simulate", lambda text, folder: {name: value for name, value in run(text, folder).items()
                                                                      if "track" not in name})
    with pytest.raises(parasitics.ParasiticsError, match="printed no c_vb_track_0"):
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
