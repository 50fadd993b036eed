import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from islotune import devices
from islotune.devices import DeviceTableError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tables():
    return devices.load()


def operating_point(folder, corner, body, results):
    """Run .op on a small deck of our own and return the values that its echo line prints."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = folder / f"op_{corner}.sp"
    lets = "\n".join(f"let {name} = {expression}" for name, expression in results.items())
    printed = " ".join(f"$&{name}" for name in results)
    deck.write_text(f"* direct operating point at {corner}\n{devices.header(corner)}{body}\n"
                    f".control\nset num_threads=1\nop\n{lets}\necho RESULT {printed}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "-D", "ngbehavior=hsa", deck.name], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    line = next((line for line in result.stdout.splitlines() if line.startswith("RESULT")), None)
    assert line is not None, f"ngspice printed no RESULT line:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return dict(zip(results, map(float, line.split()[1:])))


# AGREEMENT WITH A DIRECT OPERATING POINT
def test_switch_tables_match_a_direct_operating_point(tmp_path, tables):
    # nfet at a grid point, and the pfet half of the transmission gate between grid points
    # (source at VIN 3.3 V, bulk at VBUF, gate at 0, so |V_GS| = 3.3 V and |V_SB| = 1.7 V)
    body = ("Vg g 0 dc 5\nVd d 0 dc 0.05\nXN d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1\n"
            "Vb b 0 dc 5\nVs s 0 dc 3.3\nVt t 0 dc 3.25\nXP t 0 s b sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1")
    values = operating_point(tmp_path, "ss_hot", body, {"rn": "0.05 / abs(i(vd)) * 10", "rp": "0.05 / abs(i(vs)) * 10"})
    assert tables.ron_w("nfet", "ss_hot", 1.0, 5.0) == pytest.approx(values["rn"], rel=0.01)
    assert tables.ron_w("pfet", "ss_hot", 0.5, 3.3, vsb=1.7) == pytest.approx(values["rp"], rel=0.01)


def test_follower_table_matches_a_direct_operating_point(tmp_path, tables):
    # 1 uA into a 10/1 pfet with bulk on source is a density of 1e-7 A; its drain sits 4.5 V below the source
    body = ("I1 0 s dc 1u\nX1 d 0 s s sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1\n"
            "E1 e 0 s 0 1\nV1 e d dc 4.5\n.nodeset v(s)=1.2")
    values = operating_point(tmp_path, "ss_cold", body, {"vsg": "v(s)"})
    assert tables.pfet_dc("ss_cold", 1.0, 1e-7, 4.5)["vsg"] == pytest.approx(values["vsg"], rel=0.01)


# GRID LIMITS
INSIDE = [
    ("ron_w", {"kind": "nfet", "length": 0.5, "vgs": 1.5, "vsb": 0.0}),
    ("ron_w", {"kind": "pfet", "length": 2.0, "vgs": 5.0, "vsb": 3.4}),
    ("ioff", {"kind": "nfet", "length": 2.0, "vds": 0.5}),
    ("ioff", {"kind": "pfet", "length": 0.5, "vds": 5.0}),
    ("junction", {"kind": "pfet", "vr": 0.0}),
    ("junction", {"kind": "nfet", "vr": 5.0}),
    ("channel_charge", {"kind": "nfet", "length": 0.5, "vgs": 0.5, "vsb": 3.4}),
    ("gate_cap", {"kind": "pfet", "length": 1.0, "vgs": 5.0, "vsb": 0.0}),
    ("pfet_dc", {"length": 0.5, "density": 1e-9, "vsd": 0.3}),
    ("pfet_dc", {"length": 4.0, "density": 1e-5, "vsd": 4.5}),
    ("nfet_vth", {"length": 2.0, "vsb": 3.4}),
]

OUTSIDE = [
    ("ron_w", {"kind": "nfet", "length": 1.0, "vgs": 5.01}, "vgs = 5.01"),
    ("ron_w", {"kind": "nfet", "length": 1.0, "vgs": 1.49}, "vgs = 1.49"),
    ("ron_w", {"kind": "pfet", "length": 0.49, "vgs": 3.0}, "length = 0.49"),
    ("ron_w", {"kind": "pfet", "length": 2.01, "vgs": 3.0}, "length = 2.01"),
    ("ron_w", {"kind": "nfet", "length": 1.0, "vgs": 3.0, "vsb": 3.41}, "vsb = 3.41"),
    ("ron_w", {"kind": "nfet", "length": 1.0, "vgs": 3.0, "vsb": -0.01}, "vsb = -0.01"),
    ("ioff", {"kind": "nfet", "length": 1.0, "vds": 0.49}, "vds = 0.49"),
    ("ioff", {"kind": "pfet", "length": 1.0, "vds": 5.01}, "vds = 5.01"),
    ("ioff", {"kind": "nfet", "length": 2.01, "vds": 3.3}, "length = 2.01"),
    ("junction", {"kind": "nfet", "vr": -0.01}, "vr = -0.01"),
    ("junction", {"kind": "pfet", "vr": 5.01}, "vr = 5.01"),
    ("channel_charge", {"kind": "nfet", "length": 1.01, "vgs": 3.0}, "length = 1.01"),
    ("channel_charge", {"kind": "pfet", "length": 0.5, "vgs": 0.49}, "vgs = 0.49"),
    ("channel_charge", {"kind": "nfet", "length": 0.5, "vgs": 3.0, "vsb": 3.41}, "vsb = 3.41"),
    ("gate_cap", {"kind": "nfet", "length": 0.49, "vgs": 3.0}, "length = 0.49"),
    ("gate_cap", {"kind": "pfet", "length": 1.0, "vgs": 5.01}, "vgs = 5.01"),
    ("pfet_dc", {"length": 1.0, "density": 1.01e-5, "vsd": 1.0}, "density = 1.01e-05"),
    ("pfet_dc", {"length": 1.0, "density": 0.99e-9, "vsd": 1.0}, "density = 9.9e-10"),
    ("pfet_dc", {"length": 1.0, "density": 1e-7, "vsd": 0.29}, "vsd = 0.29"),
    ("pfet_dc", {"length": 1.0, "density": 1e-7, "vsd": 4.51}, "vsd = 4.51"),
    ("pfet_dc", {"length": 4.01, "density": 1e-7, "vsd": 1.0}, "length = 4.01"),
    ("nfet_vth", {"length": 2.01}, "length = 2.01"),
    ("nfet_vth", {"length": 1.0, "vsb": 3.41}, "vsb = 3.41"),
]


@pytest.mark.parametrize("query, arguments", INSIDE)
def test_each_grid_limit_answers(tables, query, arguments):
    assert getattr(tables, query)(corner="tt", **arguments) is not None


@pytest.mark.parametrize("query, arguments, named", OUTSIDE)
def test_just_past_each_grid_limit_raises(tables, query, arguments, named):
    with pytest.raises(DeviceTableError) as error:
        getattr(tables, query)(corner="tt", **arguments)
    assert query in str(error.value) and named in str(error.value)


@pytest.mark.parametrize("query", ["res_sheet", "mim_density"])
def test_an_unknown_corner_raises(tables, query):
    with pytest.raises(DeviceTableError, match="nominal"):
        getattr(tables, query)("nominal")


def test_a_bulk_other_than_the_source_raises(tables):
    with pytest.raises(DeviceTableError, match="bulk"):
        tables.pfet_dc("tt", 1.0, 1e-7, 1.0, bulk="vbuf")


def test_span_gives_the_measured_ends_of_an_axis(tables):
    assert tables.span("ron_w", "vgs") == (1.5, 5.0)
    assert tables.span("ron_w", "vsb") == (0.0, 3.4)
    assert tables.span("ioff", "vds") == (0.5, 5.0)


@pytest.mark.parametrize("grid", [{}, {"ron_w": {}}, {"ron_w": {"vgs": []}}, {"ron_w": {"vgs": ["a"]}},
                                  {"ron_w": {"vgs": [1.5, float("nan")]}}, {"ron_w": {"vgs": 1.5}}])
def test_span_of_a_missing_or_garbled_axis_raises(grid):
    with pytest.raises(DeviceTableError, match="vgs axis for ron_w"):
        devices.Tables({"corners": {}, "grid": grid}).span("ron_w", "vgs")


# MISSING AND GARBLED INPUT
def test_a_missing_file_raises(tmp_path):
    with pytest.raises(DeviceTableError, match="no device tables"):
        devices.load(tmp_path / "g5v0d10v5.json")


def test_a_garbled_file_raises():
    with pytest.raises(DeviceTableError, match="garbled"):
        devices.load(CASES / "garbled_tables.json")


def test_a_missing_table_raises():
    data = json.loads(devices.TABLE_FILE.read_text())
    del data["corners"]["ss_hot"]["ioff"]
    tables = devices.Tables(data)
    assert tables.ioff("nfet", "ff_hot", 1.0, 3.3) > 0.0
    with pytest.raises(DeviceTableError, match="ioff"):
        tables.worst("ioff", max, kind="nfet", length=1.0, vds=3.3)


def test_a_table_with_a_negative_current_raises():
    data = json.loads(devices.TABLE_FILE.read_text())
    data["corners"]["tt"]["ioff"]["pfet"][0][0] = -1e-15
    with pytest.raises(DeviceTableError, match="ioff pfet at tt is garbled"):
        devices.Tables(data).ioff("pfet", "tt", 0.5, 0.5)


def test_a_table_of_the_wrong_shape_raises():
    data = json.loads(devices.TABLE_FILE.read_text())
    data["corners"]["tt"]["ron_w"]["nfet"].pop()
    with pytest.raises(DeviceTableError, match="ron_w nfet at tt is garbled"):
        devices.Tables(data).ron_w("nfet", "tt", 1.0, 3.0)


# WORST CORNER
def small_tables(hot, cold):
    corners = {"ss_hot": {"res_sheet": hot, "mim_density": [2e-15, hot * 1e-19]},
               "ff_cold": {"res_sheet": cold, "mim_density": [2e-15, cold * 1e-19]}}
    return devices.Tables({"grid": {}, "corners": corners})


def test_worst_picks_the_right_corner_in_both_orders():
    assert small_tables(1200.0, 900.0).worst("res_sheet", max) == (1200.0, "ss_hot")
    assert small_tables(1200.0, 900.0).worst("res_sheet", min) == (900.0, "ff_cold")
    assert small_tables(900.0, 1200.0).worst("res_sheet", max) == (1200.0, "ff_cold")
    assert small_tables(900.0, 1200.0).worst("res_sheet", min) == (900.0, "ss_hot")
    assert small_tables(900.0, 1200.0).worst("mim_density", max, field=1) == (pytest.approx(1.2e-16), "ff_cold")


# PHYSICS
@pytest.mark.parametrize("kind", devices.KINDS)
def test_ron_w_falls_with_gate_drive_and_rises_with_length(tables, kind):
    for corner in tables.corners:
        by_drive = [tables.ron_w(kind, corner, 1.0, vgs, vsb=1.7) for vgs in (1.5, 2.0, 3.0, 4.0, 5.0)]
        assert by_drive == sorted(by_drive, reverse=True) and len(set(by_drive)) == len(by_drive)
        by_length = [tables.ron_w(kind, corner, length, 5.0) for length in devices.LENGTHS]
        assert by_length == sorted(by_length) and len(set(by_length)) == len(by_length)


@pytest.mark.parametrize("kind", devices.KINDS)
@pytest.mark.parametrize("length", [0.5, 1.0, 2.0])
def test_ioff_is_largest_at_ff_hot(tables, kind, length):
    for vds in (1.0, 3.3, 5.0):
        assert tables.worst("ioff", max, kind=kind, length=length, vds=vds)[1] == "ff_hot"


@pytest.mark.parametrize("kind", devices.KINDS)
def test_channel_charge_grows_with_gate_drive(tables, kind):
    for corner in tables.corners:
        for vsb in (0.0, 1.7):
            charge = [tables.channel_charge(kind, corner, 0.5, vgs, vsb) for vgs in (0.5, 1.0, 2.0, 3.3, 5.0)]
            assert charge == sorted(charge) and len(set(charge)) == len(charge)
