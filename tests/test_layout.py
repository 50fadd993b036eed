import copy
import math
import os
import re
import shutil
import stat
import subprocess

import numpy as np
import pytest

from islotune import chip as chipfile
from islotune import layout, ports, render, sizing


@pytest.fixture(scope="module")
def reference():
    chip = chipfile.load("chips/ref.toml")
    steps = sizing.size(chip)
    return chip, steps, sizing.device_table(chip, steps)


def script(chip, steps, table):
    return render.magic_script(chip, steps, table, layout.compute(chip, steps, table))


def table_names(table):
    return list(table["devices"]) + list(table["caps"]) + list(table["resistors"])


def test_script_names_every_device_once(reference):
    text = script(*reference)
    for name in table_names(reference[2]):
        assert len(re.findall(rf"^identify X{name}$", text, re.MULTILINE)) == 1, name
    assert text.count("magic::gencell_makecell") == len(table_names(reference[2]))


def test_script_labels_every_port_once(reference):
    text = script(*reference)
    labels = re.findall(r"^label (\S+) c (\S+)$", text, re.MULTILINE)
    assert tuple(net for net, _ in labels) == ports.NAMES
    assert all(layer in ("m1", "m2", "m3", "m4") for _, layer in labels)


def test_script_takes_its_sizes_from_the_table(reference):
    chip, steps, table = reference
    changed = copy.deepcopy(table)
    changed["devices"]["M2"].update(w=57.9, nf=6, l=1.5)
    changed["devices"]["M6"].update(w=24.0, nf=3, l=1.0)
    changed["devices"]["M7"].update(w=24.0, nf=3, l=1.0)
    changed["caps"]["CLP"].update(w=17.3, l=17.3)
    changed["caps"]["CLN"].update(w=17.3, l=17.3)
    text = script(chip, steps, changed)
    assert "sky130_fd_pr__nfet_g5v0d10v5 w 9.650 l 1.5 nf 6 " in text
    assert "sky130_fd_pr__pfet_g5v0d10v5 w 8.000 l 1.0 nf 3 " in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1 w 17.3 l 17.3]") == 2


def test_plan_keeps_the_stretch_area(reference):
    plan = layout.compute(*reference)
    assert plan["area"] <= 15000.0


def test_plan_check_refuses_shapes_too_close():
    plan = layout.Plan()
    plan.rect("m2", "VA", 0.0, 0.0, 0.3, 5.0)
    plan.rect("m2", "VB", 0.4, 0.0, 0.7, 5.0)
    with pytest.raises(RuntimeError, match="m2 of VA"):
        plan.check()


def test_plan_check_passes_one_net_joined_across_a_notch():
    plan = layout.Plan()
    plan.rect("m2", "VA", 0.0, 0.0, 0.3, 1.0)
    plan.rect("m2", "VA", 0.0, 1.1, 0.3, 2.0)
    with pytest.raises(RuntimeError):
        plan.check()
    plan.rect("m2", "VA", 0.0, 0.5, 0.3, 1.5)
    plan.check()


def test_build_without_magic_raises(reference, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(RuntimeError, match="magic is not on PATH"):
        layout.build(*reference, tmp_path)


def fake_magic(folder, body):
    program = folder / "bin" / "magic"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return str(program.parent)


def test_build_raises_when_magic_writes_no_gds(reference, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_magic(tmp_path, "exit 0"))
    with pytest.raises(RuntimeError, match="wrote no dacea_ref.gds"):
        layout.build(*reference, tmp_path)
    assert (tmp_path / "dacea_ref.tcl").exists()


def test_build_raises_when_magic_writes_no_lef(reference, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_magic(tmp_path, ": > dacea_ref.gds"))
    with pytest.raises(RuntimeError, match="wrote no dacea_ref.lef"):
        layout.build(*reference, tmp_path)


def test_build_raises_on_a_lef_of_other_pins(reference, tmp_path, monkeypatch):
    lef = tmp_path / "written.lef"
    lef.write_text(abstract(ports.PORTS[1:]))
    monkeypatch.setenv("PATH", fake_magic(tmp_path, f": > dacea_ref.gds; {shutil.which('cp')} {lef} dacea_ref.lef"))
    with pytest.raises(RuntimeError, match="dacea_ref.lef has the pins"):
        layout.build(*reference, tmp_path)


def test_build_for_a_layout_that_fails_lvs_notes_a_lef_of_other_pins(reference, tmp_path, monkeypatch, capsys):
    lef = tmp_path / "written.lef"
    lef.write_text(abstract([port for port in ports.PORTS if port.name != "VB"]))
    monkeypatch.setenv("PATH", fake_magic(tmp_path, f": > dacea_ref.gds; {shutil.which('cp')} {lef} dacea_ref.lef"))
    monkeypatch.setattr(layout.rings, "require", lambda gds: [])
    layout.build(*reference, tmp_path, lef_must_match=False)
    assert "dacea_ref.lef has the pins" in capsys.readouterr().out
    assert (tmp_path / "dacea_ref.lef").read_text().startswith("# dacea_ref, generated")


def test_build_raises_when_magic_fails(reference, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_magic(tmp_path, "echo broken; exit 3"))
    with pytest.raises(RuntimeError, match="exited with 3"):
        layout.build(*reference, tmp_path)


# LEF ABSTRACT
def abstract(port_list, block=True, direction=True):
    """A LEF macro with one pin for each port, in the given order."""
    lines = ["VERSION 5.7 ;", "MACRO dacea_ref"] + (["  CLASS BLOCK ;"] if block else [])
    for port in port_list:
        lines += [f"  PIN {port.name}"] + ([f"    DIRECTION {port.lef_direction} ;"] if direction else [])
        lines += [f"    USE {port.lef_use} ;", "    PORT", "      LAYER met3 ;", "        RECT 0 0 1 1 ;",
                  "    END", f"  END {port.name}"]
    return "\n".join(lines + ["END dacea_ref", "END LIBRARY"]) + "\n"


def test_lef_of_the_port_table_passes():
    assert layout.lef_problems(abstract(ports.PORTS)) == []


def test_lef_with_two_pins_swapped_fails():
    swapped = list(ports.PORTS)
    swapped[6], swapped[7] = swapped[7], swapped[6]
    assert layout.lef_problems(abstract(swapped))
    assert layout.lef_problems(abstract(ports.PORTS[:-1]))


def test_lef_with_a_wrong_use_fails():
    changed = [ports.Port(port.name, "input" if port.name == "VOUTP" else port.direction, port.domain, port.level,
                          port.function) for port in ports.PORTS]
    assert layout.lef_problems(abstract(changed))


def test_lef_that_is_no_block_or_garbled_fails():
    assert layout.lef_problems(abstract(ports.PORTS, block=False)) == ["is no CLASS BLOCK macro"]
    assert "no DIRECTION" in layout.lef_problems(abstract(ports.PORTS, direction=False))[0]
    assert "does not close" in layout.lef_problems(abstract(ports.PORTS).replace("  END VB\n", ""))[0]
    assert layout.lef_problems("")


# RUNS MAGIC, about 2 s
def test_magic_draws_the_block(reference, tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    import klayout.db as klayout
    layout.build(*reference, tmp_path)
    drawn = klayout.Layout()
    drawn.read(str(tmp_path / "dacea_ref.gds"))
    top = drawn.top_cell()
    assert top.name == "dacea_ref"
    texts = {shape.text_string for layer in drawn.layer_indexes() for shape in top.shapes(layer).each()
             if shape.is_text()}
    assert texts >= set(ports.NAMES)
    lef = (tmp_path / "dacea_ref.lef").read_text()
    assert lef.startswith("# dacea_ref, generated by islotune from chips/ref.toml")
    assert layout.lef_problems(lef) == []
    assert top.dbbox().width() * top.dbbox().height() <= 15000.0


# ROWS, PAIRS AND WIDE TRACKS
def test_reset_switches_close_row_n_under_their_pins(reference):
    chip, steps, table = reference
    plan = layout.compute(chip, steps, table)
    places = {device["name"]: (device["x"], device["y"]) for device in plan["devices"]}
    row_n = [name for name in ("M2", "M1N", "MIN", "M3") if places[name][1] == places["M2"][1]]
    assert len(row_n) == 4
    assert min(row_n, key=lambda name: places[name][0]) == "M2"
    assert max(row_n, key=lambda name: places[name][0]) == "M3"
    labels = {label["net"]: label["box"] for label in plan["labels"]}
    for device, net in (("M2", "VA"), ("M3", "VB")):
        left, right = plan["buses"][f"{device} {net}"]
        x1, _, x2, _ = labels[net]
        assert left <= x1 and x2 <= right, net


def test_reset_bus_joins_every_drain_column_over_its_whole_finger(reference):
    chip, steps, table = reference
    plan = layout.draw(chip, steps, table)
    size = table["devices"]["M2"]
    finger = size["w"] / size["nf"]
    left, right = plan.buses["M2 VA"]
    straps = [shape for layer, net, shape in plan.shapes
              if layer == "via1" and net == "VA" and abs(shape[3] - shape[1] - finger) < 0.01]
    under = [shape for shape in straps if left <= shape[0] and shape[2] <= right]
    assert len(under) == (size["nf"] + 2) // 2
    assert right - left >= (len(under) - 1) * 2 * (size["l"] + layout.COLUMN_EXTRA)


def test_reset_switches_of_one_or_two_fingers_keep_a_via2_wide_bus(reference):
    chip, steps, table = reference
    for fingers in (1, 2):
        changed = copy.deepcopy(table)
        changed["devices"]["M2"].update(w=9.0 * fingers, nf=fingers, l=0.5)
        changed["devices"]["M3"].update(w=8.0 * fingers, nf=fingers, l=0.5)
        plan = layout.compute(chip, steps, changed)
        for left, right in plan["buses"].values():
            assert right - left >= layout.VIA_SIZE["via2"] + 0.1 - 1e-9


def test_pairs_mirror_about_the_axis(reference):
    plan = layout.compute(*reference)
    assert set(plan["pairs"]) == {"M4/M5", "M6/M7", "CHA/CHB", "CLP/CLN"}
    for pair, ((x1, y1), (x2, y2)) in plan["pairs"].items():
        assert x1 < 0.0 and x2 == -x1 and y2 == y1, pair
    orients = {device["name"]: device["orient"] for device in plan["devices"]}
    assert (orients["CHA"], orients["CHB"]) == ("0", "h")
    assert (orients["CLP"], orients["CLN"]) == ("0", "h")


def test_branch_wiring_is_mirrored(reference):
    plan = layout.draw(*reference)
    for first, second in layout.MIRRORED:
        assert layout.unmirrored(plan, first, second) == []


def test_mirror_check_finds_one_shape_moved_either_way():
    for shift in (0.005, -0.005):
        plan = layout.Plan()
        plan.rect("m2", "GA", -3.0, 0.0, -2.7, 4.0)
        plan.rect("m2", "GB", 2.7, 0.0, 3.0, 4.0)
        assert layout.unmirrored(plan, "GA", "GB") == []
        plan.rect("m3", "GB", 1.0 + shift, 1.0, 2.0, 1.4)
        plan.rect("m3", "GA", -2.0, 1.0, -1.0, 1.4)
        assert [net for net, *_ in layout.unmirrored(plan, "GA", "GB")] == ["GA", "GB"]


def test_unequal_branches_show_in_the_mirror_count_either_way(reference):
    chip, steps, table = reference
    assert layout.compute(*reference)["unmirrored"] == {"GA/GB": 0, "VOUTP/VOUTN": 0}
    for name in ("M4", "M5"):
        changed = copy.deepcopy(table)
        changed["devices"][name].update(w=4.2)
        assert layout.compute(chip, steps, changed)["unmirrored"]["GA/GB"] > 0, name


class Tables:
    """Device tables that give each corner its own R_on W, the same for every bias."""

    def __init__(self, ron_w):
        self.corners = tuple(ron_w)
        self.values = ron_w

    def ron_w(self, kind, corner, length, vgs, vsb=0.0):
        return self.values[corner][kind]


def test_peak_current_takes_the_least_on_resistance_in_either_order(reference):
    chip, _, table = reference
    m2, m1n, m1p = (table["devices"][name]["w"] for name in ("M2", "M1N", "M1P"))
    low, high = {"nfet": 2000.0, "pfet": 5000.0}, {"nfet": 4000.0, "pfet": 10000.0}
    for order in ((("ff_cold", low), ("ss_hot", high)), (("ff_cold", high), ("ss_hot", low))):
        currents = layout.peak_currents(chip, table, Tables(dict(order)))
        least = next(corner for corner, values in order if values is low)
        assert currents["VA"] == pytest.approx((1e3 * chip.vin * m2 / 2000.0, least))
        assert currents["VB"] == currents["VSS"] == currents["VA"]
        assert currents["VIN"] == pytest.approx((1e3 * chip.vin * (m1n / 2000.0 + m1p / 5000.0), least))


def test_track_widths_follow_the_currents(reference, monkeypatch):
    chip, steps, table = reference
    plan = layout.compute(*reference)
    for net, track in plan["tracks"].items():
        assert track["drawn"] == {"m3": track["need"], "m4": track["need"]}, net
        assert track["need"] == layout.wide_track(track["current_ma"])
        assert track["need"] * 2 * layout.DENSITY["m3"] >= track["current_ma"], net
    assert plan["tracks"]["VA"]["need"] > 3.0

    # Half the on-resistance at every corner doubles the currents, and the tracks follow.
    tables = layout.device_tables.load()
    halved = Tables({corner: {"nfet": 0.5 * tables.ron_w("nfet", corner, table["devices"]["M2"]["l"], chip.vbuf),
                              "pfet": 1e9} for corner in tables.corners})
    wider = layout.compute(chip, steps, table, halved)["tracks"]["VA"]
    assert wider["current_ma"] == pytest.approx(2 * plan["tracks"]["VA"]["current_ma"], rel=1e-3)
    assert wider["need"] == pytest.approx(2 * plan["tracks"]["VA"]["need"], abs=0.02)
    assert wider["drawn"] == {"m3": wider["need"], "m4": wider["need"]}


def test_wide_track_just_past_its_limits():
    capacity = 2 * layout.DENSITY["m3"]
    assert layout.wide_track(0.0) == layout.TRACK
    assert layout.wide_track(layout.TRACK * capacity) == layout.TRACK
    assert layout.wide_track(layout.TRACK * capacity + 0.01) == pytest.approx(layout.TRACK + 0.01)
    assert layout.wide_track(5.0 * capacity) == pytest.approx(5.0)
    assert layout.wide_track(5.0 * capacity + 0.01) == pytest.approx(5.01)


def test_wide_track_refuses_a_current_that_is_not_a_number():
    for current in (float("nan"), float("inf"), -1.0):
        with pytest.raises(ValueError, match="track current"):
            layout.wide_track(current)
    with pytest.raises(KeyError):
        layout.wide_track(1.0, layers=("m3", "m9"))


def test_peak_currents_refuse_a_table_without_the_switches(reference):
    chip, _, table = reference
    changed = copy.deepcopy(table)
    del changed["devices"]["M2"]
    with pytest.raises(RuntimeError, match="holds no 'M2'"):
        layout.peak_currents(chip, changed, layout.device_tables.load())


def test_plan_check_keeps_wide_spacing_just_past_three_um():
    for width, refused in ((3.0, False), (3.05, True)):
        plan = layout.Plan()
        plan.rect("m3", "VA", 0.0, 0.0, width, 5.0)
        plan.rect("m3", "VIN", width + 0.35, 0.0, width + 0.75, 5.0)
        if refused:
            with pytest.raises(RuntimeError, match="m3 of VA"):
                plan.check()
        else:
            plan.check()


def test_plan_check_refuses_a_piece_just_under_each_least_area():
    # m1 0.23 x 0.365 = 0.08395 and 0.23 x 0.36 = 0.0828 um2 about 0.083; m2 0.26 x 0.26 = 0.0676 and
    # 0.26 x 0.255 = 0.0663 um2 about 0.0676; m3 and m4 0.4 x 0.6 = 0.24 and 0.4 x 0.595 = 0.238 um2 about 0.24
    for layer, width, kept, refused in (("m1", 0.23, 0.365, 0.36), ("m2", 0.26, 0.26, 0.255),
                                        ("m3", 0.4, 0.6, 0.595), ("m4", 0.4, 0.6, 0.595)):
        plan = layout.Plan()
        plan.rect(layer, "VOUTP", 0.0, 0.0, width, kept)
        plan.check()
        plan.rect(layer, "VOUTN", 5.0, 0.0, 5.0 + width, refused)
        with pytest.raises(RuntimeError, match=f"{layer} of VOUTN at .* under the least area"):
            plan.check()


def test_least_area_counts_a_piece_of_shapes_that_share_an_edge():
    plan = layout.Plan()
    plan.rect("m3", "VOUTP", 0.0, 0.0, 0.4, 0.3)
    plan.rect("m3", "VOUTP", 0.0, 0.3, 0.4, 0.6)
    plan.rect("m3", "VOUTP", 0.1, 0.1, 0.3, 0.5)
    assert plan.small_pieces() == []

    # The same two halves 0.3 um apart are two pieces of 0.12 um2 each.
    plan = layout.Plan()
    plan.rect("m3", "VOUTP", 0.0, 0.0, 0.4, 0.3)
    plan.rect("m3", "VOUTP", 0.0, 0.6, 0.4, 0.9)
    assert plan.small_pieces() == [("m3", "VOUTP", (0.0, 0.0, 0.4, 0.3), 0.12),
                                   ("m3", "VOUTP", (0.0, 0.6, 0.4, 0.9), 0.12)]


def test_track_ends_reach_the_least_area_just_past_it():
    # A 0.4 um track needs 0.6 um of length for 0.24 um2; its reach adds 0.2 um at each end.
    assert layout.track_ends(1.0, 1.0, 0.4, ("m3",)) == (0.7, 1.3)
    assert layout.track_ends(1.0, 1.2, 0.4, ("m3",)) == (0.8, 1.4)
    assert layout.track_ends(1.0, 1.19, 0.4, ("m3",)) == (0.795, 1.395)
    assert layout.track_ends(-1.2, -1.0, 0.4, ("m3", "m4")) == (-1.4, -0.8)
    assert layout.track_ends(1.0, 1.0, 3.15, ("m3", "m4")) == (0.8, 1.2)


def test_via_box_refuses_a_box_under_the_cut_size():
    plan = layout.Plan()
    plan.via_box("via2", "VA", 0.0, 0.0, 0.28, 3.0)
    with pytest.raises(RuntimeError, match="via2 of VA"):
        plan.via_box("via2", "VA", 0.0, 0.0, 0.275, 3.0)


# TRUNK WIDTHS
METAL = {"m3": (70, 20), "m4": (71, 20)}
LABEL_M3 = (70, 5)


def _drawn_trunk_widths(gds, trunks):
    """Least width in um of each trunk on each of its layers, read from the polygons of the GDS.

    The plan's boxes give only the span and the centreline of a trunk. The metal over the span is cut into
    slabs at every vertex, and in each slab the run that holds the centreline is measured. A slab with no
    metal on the centreline reads 0.
    """
    import klayout.db as kdb

    drawn = kdb.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    widths = {}
    for net, layers in trunks.items():
        for layer, boxes in layers.items():
            index = drawn.find_layer(*METAL[layer])
            if index is None:
                raise ValueError(f"{gds.name} holds no {layer}")
            metal = kdb.Region(top.begin_shapes_rec(index)).merged()
            reach = metal.bbox()
            for trunk in boxes:
                x1, y1, x2, y2 = (round(value / drawn.dbu) for value in trunk)
                middle = (y1 + y2) // 2
                along = metal & kdb.Region(kdb.Box(x1, reach.bottom, x2, reach.top))
                xs = sorted({x1, x2} | {x for edge in along.edges().each() for x in (edge.p1.x, edge.p2.x)
                                         if x1 < x < x2})
                if len(xs) < 2:
                    raise ValueError(f"the {net} trunk on {layer} at {trunk} has no length")
                for left, right in zip(xs, xs[1:]):
                    slab = (along & kdb.Region(kdb.Box(left, reach.bottom, right, reach.top))).merged()
                    runs = [piece.bbox().height() for piece in slab.each()
                            if piece.bbox().bottom <= middle <= piece.bbox().top]
                    width = round(max(runs, default=0) * drawn.dbu, 6)
                    least = widths.setdefault(net, {}).setdefault(layer, width)
                    widths[net][layer] = min(least, width)
    return widths


def _narrow_trunks(widths, currents):
    """Every trunk layer drawn narrower than its peak current needs at the kit's density, with both figures.

    A stacked trunk carries its current on m3 and m4 at one width, so each layer needs I / (d3 + d4).
    """
    density = layout.DENSITY["m3"] + layout.DENSITY["m4"]
    narrow = []
    for net, current in sorted(currents.items()):
        need = current / density
        for layer in ("m3", "m4"):
            width = widths.get(net, {}).get(layer)
            if width is None or width < need - 1e-9:
                drawn = "no track" if width is None else f"{width:g} um"
                narrow.append(f"{net} on {layer}: {drawn} drawn, {need:.4f} um needed for {current:.2f} mA")
    return narrow


def _trunk_gds(tmp_path, boxes):
    import klayout.db as kdb

    drawn = kdb.Layout()
    drawn.dbu = 0.001
    top = drawn.create_cell("trunks")
    for layer, (x1, y1, x2, y2) in boxes:
        top.shapes(drawn.layer(*METAL[layer])).insert(kdb.DBox(x1, y1, x2, y2))
    gds = tmp_path / "trunks.gds"
    drawn.write(str(gds))
    return gds


def test_drawn_trunk_width_just_past_its_need_fails(tmp_path):
    gds = _trunk_gds(tmp_path, [("m3", (0.0, 0.0, 10.0, 1.33)), ("m4", (0.0, 0.005, 10.0, 1.325))])
    trunk = {"m3": [(0.0, 0.0, 10.0, 1.33)], "m4": [(0.0, 0.0, 10.0, 1.33)]}
    widths = _drawn_trunk_widths(gds, {"VIN": trunk})
    assert widths == {"VIN": {"m3": 1.33, "m4": 1.32}}

    # 1.33 um carries 18.088 mA at 13.6 mA per um, and 1.32 um 17.952 mA.
    assert _narrow_trunks(widths, {"VIN": 17.95}) == []
    assert _narrow_trunks(widths, {"VIN": 17.96}) == ["VIN on m4: 1.32 um drawn, 1.3206 um needed for 17.96 mA"]
    assert len(_narrow_trunks(widths, {"VIN": 18.1})) == 2
    assert _narrow_trunks({}, {"VA": 1.0})[0] == "VA on m3: no track drawn, 0.0735 um needed for 1.00 mA"


def test_drawn_trunk_width_is_its_least_along_the_span_in_either_order(tmp_path):
    trunk = {"m3": [(0.0, -1.0, 10.0, 1.0)]}
    for sections in (((0.0, 4.0, 2.0), (4.0, 10.0, 0.4)), ((0.0, 6.0, 0.4), (6.0, 10.0, 2.0))):
        boxes = [("m3", (x1, -width / 2, x2, width / 2)) for x1, x2, width in sections]
        assert _drawn_trunk_widths(_trunk_gds(tmp_path, boxes), {"VA": trunk}) == {"VA": {"m3": 0.4}}

    # A wider wire across the trunk does not widen it, a gap in it reads 0, and metal beyond the span is not read.
    across = [("m3", (0.0, -0.2, 10.0, 0.2)), ("m3", (4.0, -5.0, 7.0, 5.0)), ("m3", (-5.0, -3.0, 0.0, 3.0))]
    assert _drawn_trunk_widths(_trunk_gds(tmp_path, across), {"VA": trunk}) == {"VA": {"m3": 0.4}}
    broken = [("m3", (0.0, -1.0, 4.0, 1.0)), ("m3", (4.5, -1.0, 10.0, 1.0))]
    assert _drawn_trunk_widths(_trunk_gds(tmp_path, broken), {"VA": trunk}) == {"VA": {"m3": 0.0}}
    aside = [("m3", (0.0, 0.5, 10.0, 3.0))]
    assert _drawn_trunk_widths(_trunk_gds(tmp_path, aside), {"VA": trunk}) == {"VA": {"m3": 0.0}}


def test_drawn_trunk_width_of_a_missing_layer_or_garbled_gds_fails(tmp_path):
    gds = _trunk_gds(tmp_path, [("m3", (0.0, 0.0, 10.0, 1.33))])
    with pytest.raises(ValueError, match="holds no m4"):
        _drawn_trunk_widths(gds, {"VIN": {"m4": [(0.0, 0.0, 10.0, 1.33)]}})
    with pytest.raises(ValueError, match="has no length"):
        _drawn_trunk_widths(gds, {"VIN": {"m3": [(5.0, 0.0, 5.0, 1.33)]}})
    garbled = tmp_path / "garbled.gds"
    for text in (gds.read_bytes()[:-4], gds.read_bytes()[:len(gds.read_bytes()) // 2], b"no GDS"):
        garbled.write_bytes(text)
        with pytest.raises(RuntimeError):
            _drawn_trunk_widths(garbled, {"VIN": {"m3": [(0.0, 0.0, 10.0, 1.33)]}})


def test_trunk_need_of_the_reference_chip_by_hand(sized_reference):
    chip, _, table = sized_reference
    currents = layout.peak_currents(chip, table, layout.device_tables.load())
    density = layout.DENSITY["m3"] + layout.DENSITY["m4"]

    # VIN 17.99 mA and VA 43.97 mA over 13.6 mA per um, within the 0.005 mA of the printed figures
    assert currents["VIN"][0] / density == pytest.approx(1.3228, abs=4e-4)
    assert currents["VA"][0] / density == pytest.approx(3.2331, abs=4e-4)
    assert (layout.wide_track(currents["VIN"][0]), layout.wide_track(currents["VA"][0])) == (1.33, 3.24)


def _built_trunks(built):
    chip = built["chip"]
    gds = built["root"] / "build" / chip.name / f"{render.top_name(chip)}.gds"
    trunks = layout.compute(chip, built["steps"], built["table"])["trunks"]
    return gds, trunks, _drawn_trunk_widths(gds, trunks)


@pytest.mark.parametrize("built", ["extracted_reference", "extracted_second"])
def test_every_trunk_is_drawn_as_wide_as_its_peak_current_needs(request, built):
    built = request.getfixturevalue(built)
    gds, trunks, widths = _built_trunks(built)
    peaks = layout.peak_currents(built["chip"], built["table"], layout.device_tables.load())
    assert sorted(trunks) == sorted(peaks) == ["VA", "VB", "VIN", "VSS"]
    assert _narrow_trunks(widths, {net: current for net, (current, _) in peaks.items()}) == []

    # The port labels on m3 name the trunks that the plan's boxes pick.
    import klayout.db as kdb

    drawn = kdb.Layout()
    drawn.read(str(gds))
    labels = {shape.dtext.string: (shape.dtext.x, shape.dtext.y)
              for shape in drawn.top_cell().shapes(drawn.find_layer(*LABEL_M3)).each() if shape.is_text()}
    for net in ("VA", "VB", "VIN"):
        x1, y1, x2, y2 = trunks[net]["m3"][0]
        assert x1 <= labels[net][0] <= x2 and y1 <= labels[net][1] <= y2, (net, labels[net])


@pytest.mark.parametrize("built", ["extracted_reference", "extracted_second"])
def test_printed_track_width_is_the_drawn_width(request, built):
    built = request.getfixturevalue(built)
    _, trunks, widths = _built_trunks(built)
    printed = {line.split()[1]: line for line in built["printed"].splitlines() if line.startswith("  track ")}
    assert sorted(printed) == sorted(trunks)
    for net, line in printed.items():
        match = re.search(r" ([0-9.]+) um (?:drawn )?on m3 and m4$", line)
        assert match, line
        assert widths[net] == {"m3": float(match.group(1)), "m4": float(match.group(1))}, line


def test_track_line_prints_the_need_and_where_it_differs_the_drawn_width():
    track = {"current_ma": 17.99, "corner": "ff_cold", "need": 1.33}
    start = "  track VIN   17.99 mA peak at ff_cold as the recharge starts (V_IN / R_on of M1), "
    for drawn, words in [({"m3": 1.33, "m4": 1.33}, "1.33 um on m3 and m4"),
                         ({"m3": 0.4, "m4": 0.4}, "1.33 um needed, 0.4 um drawn on m3 and m4"),
                         ({"m3": 1.32, "m4": 1.32}, "1.33 um needed, 1.32 um drawn on m3 and m4"),
                         ({"m3": 1.34, "m4": 1.34}, "1.33 um needed, 1.34 um drawn on m3 and m4"),
                         ({"m3": 0.4, "m4": 1.33}, "1.33 um needed, drawn 0.4 um on m3 and 1.33 um on m4"),
                         ({"m3": 1.33, "m4": 0.4}, "1.33 um needed, drawn 1.33 um on m3 and 0.4 um on m4")]:
        assert layout.track_words("VIN", {**track, "drawn": drawn}) == start + words
    for drawn in ({}, {"m3": 1.33}, {"m3": 1.33, "m5": 1.33}):
        with pytest.raises(ValueError, match="VIN track"):
            layout.track_words("VIN", {**track, "drawn": drawn})


def test_track_report_reads_a_narrow_vin_trunk_from_the_painted_boxes(reference, monkeypatch):
    width = layout.Channel.width
    monkeypatch.setattr(layout.Channel, "width",
                        lambda channel, net: layout.TRACK if net == "VIN" else width(channel, net))
    plan = layout.compute(*reference)
    vin = plan["tracks"]["VIN"]
    assert (vin["need"], vin["drawn"]) == (1.33, {"m3": 0.4, "m4": 0.4})
    assert layout.track_words("VIN", vin).endswith(", 1.33 um needed, 0.4 um drawn on m3 and m4")
    painted = {(item["layer"], item["box"]) for item in plan["paint"]}
    assert all((layer, shape) in painted for layer, boxes in plan["trunks"]["VIN"].items() for shape in boxes)


def test_track_report_takes_the_least_box_in_either_order_and_fails_without_a_trunk():
    plan = layout.Plan()
    for boxes in ([(0.0, 0.0, 5.0, 1.33), (5.0, 0.0, 10.0, 0.4)], [(0.0, 0.0, 5.0, 0.4), (5.0, 0.0, 10.0, 1.33)]):
        plan.trunks = {"VIN": {"m3": boxes, "m4": [(0.0, 0.0, 10.0, 1.33)]}}
        assert layout.drawn_widths(plan, "VIN") == {"m3": 0.4, "m4": 1.33}
    del plan.trunks["VIN"]["m4"]
    with pytest.raises(RuntimeError, match="VIN is sized from its peak current but has no m4 track"):
        layout.drawn_widths(plan, "VIN")
    with pytest.raises(RuntimeError, match="VA is sized from its peak current but has no m3 track"):
        layout.drawn_widths(plan, "VA")


# FLOATING METAL
def _unjoined_pieces(gds):
    import klayout.db as kdb

    drawn = kdb.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    to_um = kdb.CplxTrans(drawn.dbu)

    def region(layer, datatype):
        return kdb.Region(top.begin_shapes_rec(drawn.layer(layer, datatype)))

    vias = {"m3": (region(69, 44), region(70, 44)), "m4": (region(70, 44), region(71, 44))}
    metals = {"m3": region(70, 20), "m4": region(71, 20)}
    found = []
    for name, metal in metals.items():
        below, above = vias[name]
        for piece in metal.merged().each():
            alone = kdb.Region(piece)
            if (below & alone).is_empty() and (above & alone).is_empty():
                found.append(f"{name} {piece.bbox().transformed(to_um)}")
    return found


@pytest.mark.parametrize("built", ["extracted_reference", "extracted_second"])
def test_every_m3_and_m4_piece_of_the_drawn_block_meets_a_via(request, built):
    built = request.getfixturevalue(built)
    gds = built["netlist"].parents[1] / f"{render.top_name(built['chip'])}.gds"
    assert _unjoined_pieces(gds) == []


def test_unjoined_piece_check_finds_a_floating_m4_and_passes_a_joined_one(tmp_path):
    import klayout.db as kdb

    drawn = kdb.Layout()
    drawn.dbu = 0.001
    top = drawn.create_cell("pieces")
    for layer, datatype, (x1, y1, x2, y2) in [(70, 20, (0, 0, 10, 2)), (71, 20, (0, 0, 10, 2)),
                                              (70, 44, (1, 0.5, 1.4, 0.9)), (69, 44, (2, 0.5, 2.3, 0.8)),
                                              (71, 20, (20, 0, 25, 2))]:
        top.shapes(drawn.layer(layer, datatype)).insert(kdb.DBox(x1, y1, x2, y2))
    gds = tmp_path / "pieces.gds"
    drawn.write(str(gds))
    assert _unjoined_pieces(gds) == ["m4 (20,0;25,2)"]


# RESET SWITCH TERMINALS
def _wire_resistances(netlist, port, terminals):
    """Effective resistance in ohm from port to each terminal, over the R elements of the extracted subcircuit.

    The port is grounded within its own connected piece. A terminal outside that piece reads infinite.
    """
    text = netlist.read_text()
    resistors = []
    for line in text[text.index(".subckt"):].splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "Rr":
            continue
        try:
            value = float(fields[3])
        except ValueError:
            continue
        if value < 1e9:
            resistors.append((fields[1], fields[2], value))

    neighbours = {}
    for first, second, _ in resistors:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    piece, queue = {port}, [port]
    while queue:
        for other in neighbours.get(queue.pop(), ()):
            if other not in piece:
                piece.add(other)
                queue.append(other)

    nodes = sorted(piece - {port})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, value in resistors:
        if first not in piece:
            continue
        for node, other in ((first, second), (second, first)):
            if node != port:
                conductance[index[node], index[node]] += 1.0 / value
                if other != port:
                    conductance[index[node], index[other]] -= 1.0 / value
    found = {}
    for terminal in terminals:
        if terminal not in index:
            found[terminal] = math.inf
            continue
        current = np.zeros(len(nodes))
        current[index[terminal]] = 1.0
        found[terminal] = float(np.linalg.solve(conductance, current)[index[terminal]])
    return found


def _reset_switch_terminals(netlist):
    """Drain and source nodes of the extracted M2 and M3 fingers, the nfets whose gate is on R, by port."""
    terminals = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("X") and fields[5].endswith("nfet_g5v0d10v5") \
                and fields[2].split("__")[0] == "R":
            for node in (fields[1], fields[3]):
                terminals.setdefault(node.split("__")[0], set()).add(node)
    return terminals


def test_wire_resistance_and_terminals_of_a_small_network(tmp_path):
    netlist = tmp_path / "net.spice"
    netlist.write_text("* net\n.subckt net VA VSS\nR1 VA n1 10\nR2 n1 VSS 10\nR3 n1 VSS 20\nR4 VA n2 5\n"
                       "R5 n2 VA 5\nRfloat0 n3 0 1e15\n"
                       "X1 VA__n1 R__g VSS__n4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n")
    found = _wire_resistances(netlist, "VA", ["VSS", "n1", "n2", "n3"])
    assert found["VSS"] == pytest.approx(10 + 20 / 3)
    assert found["n1"] == pytest.approx(10.0)
    assert found["n2"] == pytest.approx(2.5)
    assert found["n3"] == math.inf
    assert _reset_switch_terminals(netlist) == {"VA": {"VA__n1"}, "VSS": {"VSS__n4"}}


@pytest.mark.parametrize("built", ["extracted_reference", "extracted_second"])
def test_every_reset_switch_terminal_meets_va_vb_and_vss_through_at_most_20_ohm(request, built):
    """The licon cuts of a contact column, 185 ohm each, give 7 to 11 ohm over the 17 to 27 cuts of these
    fingers, and the bus, trunk and vias a few ohm more. A terminal that the extraction reaches along its
    diffusion column reads about 90 ohm, which lengthens the reset time constant (R_on2 + R_on3 + wiring) C_S
    by half on small switches.
    """
    netlist = request.getfixturevalue(built)["netlist"]
    terminals = _reset_switch_terminals(netlist)
    assert sorted(terminals) == ["VA", "VB", "VSS"], terminals
    for port, nodes in terminals.items():
        for terminal, resistance in _wire_resistances(netlist, port, sorted(nodes)).items():
            assert resistance <= 20.0, (port, terminal, round(resistance, 2))


def test_contact_cover_leaves_an_odd_column_of_cuts_on_every_long_finger():
    for hundredths in range(100, 1500):
        finger = hundredths / 100
        full = math.floor(round((finger - 0.12 + 0.17) / 0.34, 6))
        cover = layout.contact_cover(finger)
        cuts = math.floor(round(((finger - 0.12) * cover / 100 + 0.17) / 0.34, 6))
        if full < 4:
            assert cover == 100, finger
        else:
            assert cuts % 2 == 1 and full - cuts in (0, 1), (finger, cover, cuts)


# EVERY SIZE THAT THE SIZING GIVES
@pytest.fixture(scope="module")
def sized(envelope_outcomes):
    """Chip, steps and device table of every chip that sizes: the envelope's, both committed chips and the
    3.0 V chip."""
    tables = layout.device_tables.load()
    chips = [(outcome.chip, outcome.steps) for outcome in envelope_outcomes if outcome.label == "sized"]
    for name in ("ref", "cs47", "ref_vin3p0"):
        chip = chipfile.load(render.ROOT / "chips" / f"{name}.toml", tables)
        chips.append((chip, sizing.size(chip, tables)))
    return {chip.name: (chip, steps, sizing.device_table(chip, steps)) for chip, steps in chips}


def extreme_table(tables, pick):
    """A device table that takes each device, capacitor and resistor as the least (min) or greatest (max) of
    tables, by width and then length, and the resistor by its segment count."""
    def size(entry):
        return (entry["w"], entry["l"])

    def segments(entry):
        return (len(entry["segments"]), entry["l"])

    chosen = copy.deepcopy(tables[0])
    for group, key in (("devices", size), ("caps", size), ("resistors", segments)):
        for name in chosen[group]:
            chosen[group][name] = copy.deepcopy(pick((table[group][name] for table in tables), key=key))
    return chosen


def test_extreme_table_picks_each_part_apart_in_either_order(reference):
    first = copy.deepcopy(reference[2])
    second = copy.deepcopy(reference[2])
    first["devices"]["M2"].update(w=3.34, l=0.5, nf=1)
    second["devices"]["M2"].update(w=249.0, l=0.5, nf=25)
    first["devices"]["M3"].update(w=20.0, l=3.0, nf=2)
    second["devices"]["M3"].update(w=20.0, l=0.5, nf=2)
    first["caps"]["CHA"].update(w=7.0, l=7.0)
    second["caps"]["CHA"].update(w=5.2, l=5.2)
    first["resistors"]["RB"]["segments"] = first["resistors"]["RB"]["segments"][:4]
    for order in ((first, second), (second, first)):
        least, greatest = extreme_table(list(order), min), extreme_table(list(order), max)
        assert (least["devices"]["M2"]["w"], greatest["devices"]["M2"]["w"]) == (3.34, 249.0)
        assert (least["devices"]["M3"]["l"], greatest["devices"]["M3"]["l"]) == (0.5, 3.0)
        assert (least["caps"]["CHA"]["w"], greatest["caps"]["CHA"]["w"]) == (5.2, 7.0)
        assert len(least["resistors"]["RB"]["segments"]) == 4
        assert len(greatest["resistors"]["RB"]["segments"]) == len(reference[2]["resistors"]["RB"]["segments"])
    with pytest.raises(IndexError):
        extreme_table([], min)
    del second["devices"]["M3"]
    with pytest.raises(KeyError):
        extreme_table([first, second], min)


def hold_side(table, side):
    changed = copy.deepcopy(table)
    for name in ("CHA", "CHB"):
        changed["caps"][name].update(w=side, l=side)
    return changed


def test_every_sized_chip_draws_every_metal_piece_at_its_least_area_and_every_trunk_at_its_need(sized):
    for chip, steps, table in sized.values():
        plan = layout.draw(chip, steps, table)
        assert plan.small_pieces() == [], chip.name
        for net, track in plan.tracks.items():
            assert track["drawn"] == {"m3": track["need"], "m4": track["need"]}, (chip.name, net)


def test_the_3v_chip_draws_at_every_hold_side_that_the_sizing_gives(sized, monkeypatch):
    """At one of these sides the VOUTP feedthrough lands over M8's VOUTP stub. Drawn as before, with that track
    0.41 um long (0.164 um2), the plan refuses it."""
    chip, steps, table = sized["ref_vin3p0"]
    sides = sorted({entry[2]["caps"]["CHA"]["w"] for entry in sized.values()})
    for side in sides:
        assert layout.draw(chip, steps, hold_side(table, side)).small_pieces() == [], side

    monkeypatch.setattr(layout, "track_ends", lambda low, high, width, layers: (low - 0.2, high + 0.2))
    refused = []
    for side in sides:
        try:
            layout.draw(chip, steps, hold_side(table, side))
        except RuntimeError as error:
            refused.append(str(error))
    assert refused and all("under the least area of 0.24 um2" in reason for reason in refused), refused


# RUNS MAGIC DRC, about 17 s
DRC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read {gds}
load {top}
select top cell
expand
flatten {top}_flat
load {top}_flat
select top cell
drc euclidean on
drc style drc(full)
puts "DRC STYLE [drc list style]"
box grow center 10um
drc check
drc catchup
units microns print
set count 0
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{
        puts "DRC MARK [lmap value $box {{ format %.3f [string trimright $value um] }}] $why"
        incr count
    }}
}}
puts "DRC END $count"
}} problem]}} {{ puts "DRC ERROR $problem" }}
quit -noprompt
"""
DRC_MARK = re.compile(r"DRC MARK (-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+) (\S.*)")


def drc_markers(text):
    """Box in um and rule of every marker that Magic printed, from a whole run of the full rules."""
    lines = [line.strip() for line in text.splitlines()]
    problems = [line for line in lines if line.startswith("DRC ERROR")]
    if problems:
        raise ValueError(problems[0])
    if "DRC STYLE drc(full)" not in lines:
        raise ValueError("Magic did not run the drc(full) style")
    markers = []
    for line in lines:
        if line.startswith("DRC MARK"):
            match = DRC_MARK.fullmatch(line)
            if match is None:
                raise ValueError(f"unparsed marker: {line}")
            markers.append((tuple(float(value) for value in match.groups()[:4]), match.group(5)))
    ends = [line for line in lines if line.startswith("DRC END")]
    if len(ends) != 1 or ends[0] != f"DRC END {len(markers)}":
        raise ValueError(f"Magic's count {ends} is not the {len(markers)} markers printed")
    return markers


def magic_drc(gds, top):
    """Markers of Magic's full rules on the flattened top cell of gds."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    script = gds.parent / f"{top}.drc.tcl"
    script.write_text(DRC_SCRIPT.format(gds=gds.name, top=top))
    try:
        result = subprocess.run(layout.magic_command(script.name), cwd=gds.parent, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=layout.MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"magic did not finish {script.name} within {layout.MAGIC_TIMEOUT} s")
    assert result.returncode == 0, result.stdout[-1500:] + result.stderr[-1500:]
    return drc_markers(result.stdout)


def test_drc_output_that_is_cut_short_or_garbled_fails():
    rule = "Metal3 minimum area < 0.24um^2 (met3.6)"
    whole = f"DRC STYLE drc(full)\nDRC MARK -10.860 41.130 -10.450 41.190 {rule}\nDRC END 1\n"
    assert drc_markers(whole) == [((-10.86, 41.13, -10.45, 41.19), rule)]
    assert drc_markers("DRC STYLE drc(full)\nNo errors found.\nDRC END 0\n") == []
    for broken in (whole.replace("DRC END 1\n", ""), whole.replace("41.130", "41.1x0"), whole.replace("END 1", "END 0"),
                   whole.replace("drc(full)", "drc(fast)"), whole + "DRC ERROR the cell was not read\n", ""):
        with pytest.raises(ValueError):
            drc_markers(broken)


def test_magic_drc_without_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception, match="magic is not on PATH"):
        magic_drc(tmp_path / "pieces.gds", "pieces")


def test_magic_drc_finds_a_metal3_piece_just_under_its_least_area(tmp_path):
    import klayout.db as kdb

    drawn = kdb.Layout()
    drawn.dbu = 0.001
    top = drawn.create_cell("pieces")
    top.shapes(drawn.layer(70, 20)).insert(kdb.DBox(0.0, 0.0, 0.4, 0.595))    # 0.238 um2
    top.shapes(drawn.layer(70, 20)).insert(kdb.DBox(5.0, 0.0, 5.4, 0.6))      # 0.24 um2
    gds = tmp_path / "pieces.gds"
    drawn.write(str(gds))
    markers = magic_drc(gds, "pieces")
    assert markers and all(rule.endswith("(met3.6)") and x2 <= 0.4 for (_, _, x2, _), rule in markers), markers


def drawn_case(name, sized):
    """Chip, steps and table of a DRC case: the least or greatest of every part over the sized chips, the
    reference chip with followers 2.3 times narrower, or the 3.0 V chip with CHA and CHB 6.8 um wide, where
    its VOUTP feedthrough lands 0.01 um from M8's VOUTP stub."""
    tables = [table for _, _, table in sized.values()]
    chip, steps, table = sized["ref"]
    if name in ("smallest", "largest"):
        return chip, steps, extreme_table(tables, min if name == "smallest" else max)
    if name == "followers_narrower":
        table = copy.deepcopy(table)
        for follower in ("M6", "M7"):
            size = sizing._fingers(table["devices"][follower]["w"] / 2.3)
            table["devices"][follower].update(w=size["w"], nf=size["nf"])
        return chip, steps, table
    chip, steps, table = sized["ref_vin3p0"]
    return chip, steps, hold_side(table, 6.8)


@pytest.mark.parametrize("case", ["smallest", "largest", "followers_narrower", "feedthrough_over_stub"])
def test_magic_drc_of_the_block_is_clean(sized, case, tmp_path):
    chip, steps, table = drawn_case(case, sized)
    layout.build(chip, steps, table, tmp_path)
    top = render.top_name(chip)
    assert magic_drc(tmp_path / f"{top}.gds", top) == []
