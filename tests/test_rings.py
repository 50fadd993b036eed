import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from islotune import render, rings

ROOT = render.ROOT
FAULT = ROOT / "tests" / "faults" / "delete_ring.py"
L = rings.LAYERS


# CASE LAYOUTS
# Each follower is one 1 um gate on a 4 x 2 um p+ diffusion, in a 10 x 8 um n-well, with its n-tap
# ring 1 um inside the well edge and its p-tap ring 1 um outside it. Every drain drops on met2 to a
# VSS bus under the rings, which also meets each p-tap ring.
class Case:
    def __init__(self, name="dacea_case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*L[layer])).insert(db.DBox(x1, y1, x2, y2))

    def region(self, layer, region):
        self.top.shapes(self.layout.layer(*L[layer])).insert(region)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(L[layer][0], 5)).insert(db.DText(text, x, y))

    def contact(self, x, y, via=False):
        """Licon, li, mcon and met1 on a tap or diffusion, and a via to met2 if asked."""
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if via:
            self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def ring(self, implant, x, half_x, half_y, gap=False, width=0.3):
        """A tap ring on the centreline box of half sizes half_x, half_y, cut on its top side if asked."""
        outer = db.DBox(x - half_x - width / 2, -half_y - width / 2, x + half_x + width / 2, half_y + width / 2)
        inner = db.DBox(x - half_x + width / 2, -half_y + width / 2, x + half_x - width / 2, half_y - width / 2)
        shape = db.Region(outer.to_itype(self.layout.dbu)) - db.Region(inner.to_itype(self.layout.dbu))
        if gap:
            shape -= db.Region(db.DBox(x - 0.5, half_y - 1.0, x + 0.5, half_y + 1.0).to_itype(self.layout.dbu))
        self.region("tap", shape)
        self.region(implant, shape.sized(125))

    def follower(self, x, source, ntap="closed", ptap="closed", strap=None):
        # DEVICE
        # A follower whose ring sits in another n-well keeps its own well inside that ring.
        well = (3.5, 2.5) if ntap == "other_well" else (5.0, 4.0)
        self.box("nwell", x - well[0], -well[1], x + well[0], well[1])
        self.box("hvi", x - 6.5, -5.5, x + 6.5, 5.5)
        self.box("diff", x - 2.0, -1.0, x + 2.0, 1.0)
        self.box("psdm", x - 2.2, -1.2, x + 2.2, 1.2)
        self.box("poly", x - 0.5, -1.5, x + 0.5, 1.5)
        self.contact(x - 1.3, 0.0)
        self.contact(x + 1.3, 0.0, via=True)
        if source:
            self.label("met1", source, x - 1.3, 0.0)

        # N-TAP RING AND ITS STRAP TO THE SOURCE
        if ntap == "other_well":
            halo = db.Region(db.DBox(x - 4.5, -3.5, x + 4.5, 3.5).to_itype(self.layout.dbu)) \
                - db.Region(db.DBox(x - 3.7, -2.7, x + 3.7, 2.7).to_itype(self.layout.dbu))
            self.region("nwell", halo)
        if ntap == "beside":
            self.ring("nsdm", x - 3.0, 0.6, 0.6)
        elif ntap != "none":
            self.ring("nsdm", x, 4.0, 3.0, gap=ntap == "gap")
            self.contact(x - 4.0, 0.0)
            if strap is None:
                self.box("met1", x - 4.15, -0.15, x - 1.3, 0.15)
            else:
                self.label("met1", strap, x - 4.0, 0.0)

        # P-TAP RING AND DRAIN
        if ptap != "none":
            self.ring("psdm", x, 6.0, 5.0, gap=ptap == "gap")
            self.contact(x + 1.3, -5.0, via=True)
        self.box("met2", x + 1.15, -7.15, x + 1.45, 0.15)

    def bus(self, x1, x2):
        self.box("met2", x1, -7.15, x2, -6.85)
        self.label("met2", "VSS", x1, -7.0)

    def write(self, folder, name="case.gds"):
        path = folder / name
        self.layout.write(str(path))
        return path


def pair(**voutn):
    case = Case()
    case.follower(-10.0, "VOUTP")
    case.follower(10.0, "VOUTN", **voutn)
    case.bus(-12.0, 12.0)
    return case


def run(path, *extra):
    result = subprocess.run([sys.executable, "-m", "islotune.rings", str(path), *extra], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# CASES THAT PASS
def test_ringed_pair_passes(tmp_path):
    wells = rings.check(pair().write(tmp_path))
    assert [well.name for well in wells] == ["VOUTP well", "VOUTN well"]
    assert all(not well.missing and well.gates.count() == 1 for well in wells)
    status, printed = run(pair().write(tmp_path))
    assert status == 0
    assert printed.count("closed n-tap ring around its 1 follower gates and closed p-tap ring") == 2


def test_top_cell_named_among_several_passes(tmp_path):
    case = pair()
    case.layout.create_cell("spare").shapes(case.layout.layer(*L["met1"])).insert(db.DBox(0, 0, 1, 1))
    path = case.write(tmp_path)
    assert run(path)[0] != 0
    assert run(path, "--top", "dacea_case")[0] == 0


def test_unlabelled_well_is_named_by_its_position(tmp_path):
    case = Case()
    case.follower(-10.0, "")
    case.follower(10.0, "VOUTN")
    case.bus(-12.0, 12.0)
    wells = rings.check(case.write(tmp_path))
    assert wells[0].name == "well at (-10, 0) um"


# MISSING OR BROKEN RINGS
@pytest.mark.parametrize("voutn, says", [
    ({"ntap": "gap"}, "VOUTN well: n-tap ring missing"),
    ({"ptap": "gap"}, "VOUTN well: p-tap ring missing"),
    ({"ntap": "none"}, "VOUTN well: n-tap ring missing"),
    ({"ptap": "none"}, "VOUTN well: p-tap ring missing"),
    ({"ntap": "beside"}, "VOUTN well: n-tap ring missing"),
    ({"ntap": "other_well"}, "VOUTN well: n-tap ring missing"),
    ({"strap": "VBUF"}, "VOUTN well: n-tap ring on net VBUF, not on the follower source VOUTN"),
], ids=["ntap_gap", "ptap_gap", "ntap_none", "ptap_none", "ntap_beside_gate", "ntap_in_other_well",
        "ntap_on_vbuf"])
def test_broken_ring_fails_and_is_named(tmp_path, voutn, says):
    status, printed = run(pair(**voutn).write(tmp_path))
    assert status == 1
    assert says in printed
    assert "VOUTP well: closed n-tap ring" in printed
    assert "rings: FAIL, 1 of 2" in printed


def test_broken_ring_on_the_left_well_is_named_too(tmp_path):
    case = Case()
    case.follower(-10.0, "VOUTP", ntap="gap")
    case.follower(10.0, "VOUTN")
    case.bus(-12.0, 12.0)
    wells = rings.check(case.write(tmp_path))
    assert [bool(well.missing) for well in wells] == [True, False]
    assert wells[0].missing[0].startswith("n-tap ring missing")


def test_shared_p_tap_ring_fails_for_both_wells(tmp_path):
    case = Case()
    case.follower(-10.0, "VOUTP", ptap="none")
    case.follower(10.0, "VOUTN", ptap="none")
    case.bus(-12.0, 12.0)
    case.ring("psdm", 0.0, 16.5, 6.0)
    case.contact(-8.7, -6.0, via=True)
    status, printed = run(case.write(tmp_path))
    assert status == 1
    assert "VOUTP well: p-tap ring missing" in printed and "VOUTN well: p-tap ring missing" in printed


def test_require_raises_with_the_ring_named(tmp_path):
    assert len(rings.require(pair().write(tmp_path, "good.gds"))) == 2
    with pytest.raises(RuntimeError, match="VOUTN well: n-tap ring missing"):
        rings.require(pair(ntap="gap").write(tmp_path, "gap.gds"))


# WRONG WELL COUNT
@pytest.mark.parametrize("count", [1, 3])
def test_well_count_other_than_two_fails(tmp_path, count):
    case = Case()
    for index in range(count):
        case.follower(20.0 * index, f"OUT{index}")
    case.bus(-2.0, 20.0 * count)
    status, printed = run(case.write(tmp_path))
    assert status == 2
    assert f"found {count} follower wells, expected exactly 2" in printed


def test_supply_well_is_not_a_follower_well(tmp_path):
    case = pair()
    case.box("nwell", 25.0, -4.0, 35.0, 4.0)
    case.box("hvi", 25.0, -4.0, 35.0, 4.0)
    case.box("diff", 28.0, -1.0, 32.0, 1.0)
    case.box("psdm", 27.8, -1.2, 32.2, 1.2)
    case.box("poly", 29.5, -1.5, 30.5, 1.5)
    case.ring("nsdm", 30.0, 4.0, 3.0)
    case.contact(26.0, 0.0)
    case.contact(28.7, 0.0)
    case.contact(31.3, 0.0)
    case.box("met1", 25.85, -0.15, 28.7, 0.15)
    case.label("met1", "VBUF", 28.7, 0.0)
    case.label("met1", "VOUTX", 31.3, 0.0)
    assert len(rings.check(case.write(tmp_path))) == 2


# UNUSABLE INPUT
def test_missing_gds_fails(tmp_path):
    status, printed = run(tmp_path / "absent.gds")
    assert status == 2 and "no GDS" in printed
    with pytest.raises(rings.RingError):
        rings.check(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 40)
    status, printed = run(path)
    assert status == 2 and "cannot read" in printed


def test_gds_without_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    status, printed = run(path)
    assert status == 2 and "it has 0" in printed


def test_unknown_top_cell_fails(tmp_path):
    status, printed = run(pair().write(tmp_path), "--top", "nothing")
    assert status == 2 and "has no cell nothing" in printed


# REFERENCE LAYOUT, about 10 s
@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    copy = tmp_path_factory.mktemp("rings") / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    built = subprocess.run([sys.executable, "-m", "islotune", "build", "chips/ref.toml"], cwd=copy,
                           env={**os.environ, "PYTHONPATH": str(copy)}, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return copy / "build" / "ref" / "dacea_ref.gds"


def test_reference_layout_passes(reference):
    status, printed = run(reference)
    assert status == 0, printed
    assert "VOUTP well: closed n-tap ring" in printed and "VOUTN well: closed n-tap ring" in printed


def test_reference_without_the_m7_n_tap_ring_fails(reference, tmp_path):
    path = tmp_path / "dacea_ref.gds"
    shutil.copy(reference, path)
    subprocess.run([sys.executable, str(FAULT), str(path)], check=True, capture_output=True)
    status, printed = run(path)
    assert status == 1
    assert "VOUTN well: n-tap ring missing" in printed
    assert "VOUTP well: closed n-tap ring" in printed


def test_reference_without_the_m6_p_tap_ring_fails(reference, tmp_path):
    layout = db.Layout()
    layout.read(str(reference))
    top = layout.top_cell()
    well = next(inst for inst in top.each_inst() if inst.property(61) == "XM6").bbox()
    taps = top.shapes(layout.layer(*L["tap"]))
    ring = [shape for shape in taps.each() if shape.bbox().inside(well.enlarged(3000, 3000))]
    assert ring
    for shape in ring:
        taps.erase(shape)
    path = tmp_path / "dacea_ref.gds"
    layout.write(str(path))
    status, printed = run(path)
    assert status == 1
    assert "VOUTP well: p-tap ring missing" in printed
    assert "VOUTN well: closed n-tap ring" in printed
