import copy
import os
import re
import shutil
import stat

import pytest

from islotune import chip as chipfile
from islotune import layout, render, sizing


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
    assert sorted(net for net, _ in labels) == sorted(layout.PORTS)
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


def test_build_raises_when_magic_fails(reference, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_magic(tmp_path, "echo broken; exit 3"))
    with pytest.raises(RuntimeError, match="exited with 3"):
        layout.build(*reference, tmp_path)


# RUNS MAGIC, about 2 s
@pytest.mark.skipif(shutil.which("magic") is None or "PDK_ROOT" not in os.environ, reason="needs Magic and the kit")
def test_magic_draws_the_block(reference, tmp_path):
    klayout = pytest.importorskip("klayout.db")
    layout.build(*reference, tmp_path)
    drawn = klayout.Layout()
    drawn.read(str(tmp_path / "dacea_ref.gds"))
    top = drawn.top_cell()
    assert top.name == "dacea_ref"
    texts = {shape.text_string for layer in drawn.layer_indexes() for shape in top.shapes(layer).each()
             if shape.is_text()}
    assert texts >= set(layout.PORTS)
    assert top.dbbox().width() * top.dbbox().height() <= 15000.0
