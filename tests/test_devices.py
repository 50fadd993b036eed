import json
from pathlib import Path

import numpy as np
import pytest

from islotune import devices
from islotune.devices import DeviceTableError

from benchrun import direct_run, operating_point

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tables():
    return devices.load()


# AGREEMENT WITH A DIRECT RUN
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


def model(kind, device, value):
    return f"@m.x{device}.msky130_fd_pr__{kind}_g5v0d10v5[{value}]"


def switch_body(kind, length, vgs, vsb, ramp=False):
    """Device A with its gate |vgs| beyond a source |vsb| from the bulk, B with its gate on the source.

    Both have drain on source. The pfet sits under a 5 V bulk, so that every node is positive.
    """
    polarity, bulk = (1.0, 0.0) if kind == "nfet" else (-1.0, 5.0)
    source = bulk + polarity * vsb
    gate = source + polarity * vgs
    drive = f"pwl(0 {source:g} 1u {gate:g})" if ramp else f"dc {gate:g}"
    device = f"sky130_fd_pr__{kind}_g5v0d10v5 W=10 L={length:g} nf=1"
    return f"Vb b 0 dc {bulk:g}\nVs s 0 dc {source:g}\nVg g 0 {drive}\nXA s g s b {device}\nXB s s s b {device}"


SWITCH_POINTS = [("nfet", "ff_cold", 0.5, 3.3, 1.2), ("pfet", "ss_hot", 1.0, 2.6, 0.6)]


@pytest.mark.parametrize("kind, corner, length, vgs, vsb", SWITCH_POINTS)
def test_channel_charge_matches_the_model_gate_charge(tmp_path, tables, kind, corner, length, vgs, vsb):
    # ngspice reports a pfet's qg with the sign of an nfet's, so both differences are positive
    charge = f"({model(kind, 'a', 'qg')} - {model(kind, 'b', 'qg')}) / {10 * length:g}"
    values = operating_point(tmp_path, corner, switch_body(kind, length, vgs, vsb), {"charge": charge})
    assert tables.channel_charge(kind, corner, length, vgs, vsb) == pytest.approx(values["charge"], rel=0.01, abs=0.0)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed in tests/misses.md: channel_charge leaves out the overlap charge")
@pytest.mark.parametrize("kind, corner, length, vgs, vsb", SWITCH_POINTS)
def test_channel_charge_matches_the_charge_through_the_gate(tmp_path, tables, kind, corner, length, vgs, vsb):
    # charge delivered through the gate source while the gate ramps, with its physical sign
    polarity = 1.0 if kind == "nfet" else -1.0
    charge = f"-integ(i(vg))[length(time) - 1] / {10 * length:g}"
    values = direct_run(tmp_path, "ramp", corner, switch_body(kind, length, vgs, vsb, ramp=True),
                        [("tran 10n 1u", {"charge": charge})])
    table = polarity * tables.channel_charge(kind, corner, length, vgs, vsb)
    assert table == pytest.approx(values["charge"], rel=0.03, abs=0.0)


@pytest.mark.parametrize("kind, corner, length, vgs, vsb", SWITCH_POINTS)
def test_gate_cap_matches_the_model_cgg(tmp_path, tables, kind, corner, length, vgs, vsb):
    values = operating_point(tmp_path, corner, switch_body(kind, length, vgs, vsb),
                             {"cap": f"{model(kind, 'a', 'cgg')} / {10 * length:g}"})
    assert tables.gate_cap(kind, corner, length, vgs, vsb) == pytest.approx(values["cap"], rel=0.01, abs=0.0)


@pytest.mark.parametrize("kind, corner, length, vds", [("nfet", "ff_hot", 0.8, 2.5), ("pfet", "ss_hot", 1.0, 3.3),
                                                      ("nfet", "ff_hot", 3.0, 3.3)])
def test_ioff_matches_a_direct_operating_point(tmp_path, tables, kind, corner, length, vds):
    # gmin and abstol are set near zero here, where the table subtracts gmin from the model's currents
    polarity, bulk = (1.0, 0.0) if kind == "nfet" else (-1.0, 5.0)
    body = (f"Vb b 0 dc {bulk:g}\nVd d 0 dc {bulk + polarity * vds:g}\n"
            f"X1 d b b b sky130_fd_pr__{kind}_g5v0d10v5 W=10 L={length:g} nf=1 ad=2.9 pd=20.58 as=2.9 ps=20.58\n"
            ".option gmin=1e-22 abstol=1e-22 reltol=1e-6")
    values = operating_point(tmp_path, corner, body, {"ioff": f"{-polarity:g} * i(vd) / 10"})
    assert tables.ioff(kind, corner, length, vds) == pytest.approx(values["ioff"], rel=0.03, abs=0.0)


@pytest.mark.parametrize("kind, corner, vr", [("nfet", "ss_hot", 2.25), ("pfet", "ff_hot", 1.25)])
def test_junction_matches_a_direct_run(tmp_path, tables, kind, corner, vr):
    # each drain has its own source, so that gmin, the source and the gate edge cancel in the differences
    polarity, bulk = (1.0, 0.0) if kind == "nfet" else (-1.0, 5.0)
    shapes = {"base": (200, 210), "area": (500, 210), "perimeter": (200, 410)}
    body = [f"Vb b 0 dc {bulk:g}", ".option abstol=1e-22 reltol=1e-6"]
    for name, (area, perimeter) in shapes.items():
        body += [f"V{name} {name} 0 dc {bulk + polarity * vr:g} ac 1", f"X{name} {name} {name} {name} b "
                 f"sky130_fd_pr__{kind}_g5v0d10v5 W=10 L=1 nf=1 ad={area} pd={perimeter}"]
    steps = {"area": 300, "perimeter": 200}   # um2 of ad, um of pd - W
    leak = {f"leak_{name}": f"{-polarity:g} * (i(v{name}) - i(vbase)) / {step}" for name, step in steps.items()}
    cap = {f"cap_{name}": f"-imag(i(v{name}) - i(vbase)) / (2 * pi * 1e6) / {step}" for name, step in steps.items()}
    values = direct_run(tmp_path, "junction", corner, "\n".join(body), [("op", leak), ("ac lin 1 1e6 1e6", cap)])
    assert tables.junction(kind, corner, vr) == pytest.approx(values, rel=0.02, abs=0.0)


def test_res_sheet_matches_a_direct_operating_point(tmp_path, tables):
    body = "I1 0 r dc 1u\nXR r 0 0 sky130_fd_pr__res_high_po_0p35 L=20"
    values = operating_point(tmp_path, "ss_cold", body, {"sheet": "v(r) / 1u / 20"})
    assert tables.res_sheet("ss_cold") == pytest.approx(values["sheet"], rel=0.01, abs=0.0)


def test_mim_density_predicts_plates_of_other_sizes(tmp_path, tables):
    # at 4 um the perimeter carries a tenth of the capacitance at ss_cold
    sides = (4.0, 15.0)
    body = "\n".join(f"V{index} c{index} 0 dc 1 ac 1\n"
                     f"X{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g}"
                     for index, side in enumerate(sides))
    caps = {f"plate{index}": f"-imag(i(v{index})) / (2 * pi * 1e6)" for index in range(len(sides))}
    values = direct_run(tmp_path, "mim", "ss_cold", body, [("ac lin 1 1e6 1e6", caps)])
    area, perimeter = tables.mim_density("ss_cold")
    predicted = {f"plate{index}": area * side**2 + 4.0 * perimeter * side for index, side in enumerate(sides)}
    assert predicted == pytest.approx(values, rel=0.01, abs=0.0)


def test_follower_small_signal_matches_a_direct_operating_point(tmp_path, tables):
    # 1 uA into a 10/2 pfet is a density of 2e-7 A, between grid points, and so is V_SD = 2.5 V
    body = ("I1 0 s dc 1u\nX1 d 0 s s sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1\n"
            "E1 e 0 s 0 1\nV1 e d dc 2.5\n.nodeset v(s)=1.2")
    results = {"gm_over_i": f"{model('pfet', '1', 'gm')} / 1u", "gds_over_i": f"{model('pfet', '1', 'gds')} / 1u",
               "vdsat": model("pfet", "1", "vdsat")}
    values = operating_point(tmp_path, "ff_hot", body, results)
    table = tables.pfet_dc("ff_hot", 2.0, 2e-7, 2.5)
    assert {field: table[field] for field in results} == pytest.approx(values, rel=0.03, abs=0.0)


def test_nfet_vth_matches_a_direct_operating_point(tmp_path, tables):
    body = "Vs s 0 dc 1.2\nVg g s dc 1\nVd d s dc 0.05\nX1 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.8 nf=1"
    values = operating_point(tmp_path, "ss_cold", body, {"vth": model("nfet", "1", "vth")})
    assert tables.nfet_vth("ss_cold", 0.8, 1.2) == pytest.approx(values["vth"], rel=0.01, abs=0.0)


# GRID LIMITS
INSIDE = [
    ("ron_w", {"kind": "nfet", "length": 0.5, "vgs": 1.0, "vsb": 0.0}),
    ("ron_w", {"kind": "pfet", "length": 4.0, "vgs": 5.0, "vsb": 3.4}),
    ("ioff", {"kind": "nfet", "length": 4.0, "vds": 0.5}),
    ("ioff", {"kind": "pfet", "length": 0.5, "vds": 5.0}),
    ("junction", {"kind": "pfet", "vr": 0.0}),
    ("junction", {"kind": "nfet", "vr": 5.0}),
    ("channel_charge", {"kind": "nfet", "length": 0.5, "vgs": 0.5, "vsb": 3.4}),
    ("gate_cap", {"kind": "pfet", "length": 1.0, "vgs": 5.0, "vsb": 0.0}),
    ("pfet_dc", {"length": 0.5, "density": 1e-10, "vsd": 0.3}),
    ("pfet_dc", {"length": 4.0, "density": 1e-5, "vsd": 4.5}),
    ("nfet_vth", {"length": 4.0, "vsb": 3.4}),
]

OUTSIDE = [
    ("ron_w", {"kind": "nfet", "length": 1.0, "vgs": 5.01}, "vgs = 5.01"),
    ("ron_w", {"kind": "nfet", "length": 1.0, "vgs": 0.99}, "vgs = 0.99"),
    ("ron_w", {"kind": "pfet", "length": 0.49, "vgs": 3.0}, "length = 0.49"),
    ("ron_w", {"kind": "pfet", "length": 4.01, "vgs": 3.0}, "length = 4.01"),
    ("ron_w", {"kind": "nfet", "length": 1.0, "vgs": 3.0, "vsb": 3.41}, "vsb = 3.41"),
    ("ron_w", {"kind": "nfet", "length": 1.0, "vgs": 3.0, "vsb": -0.01}, "vsb = -0.01"),
    ("ioff", {"kind": "nfet", "length": 1.0, "vds": 0.49}, "vds = 0.49"),
    ("ioff", {"kind": "pfet", "length": 1.0, "vds": 5.01}, "vds = 5.01"),
    ("ioff", {"kind": "nfet", "length": 4.01, "vds": 3.3}, "length = 4.01"),
    ("junction", {"kind": "nfet", "vr": -0.01}, "vr = -0.01"),
    ("junction", {"kind": "pfet", "vr": 5.01}, "vr = 5.01"),
    ("channel_charge", {"kind": "nfet", "length": 1.01, "vgs": 3.0}, "length = 1.01"),
    ("channel_charge", {"kind": "pfet", "length": 0.5, "vgs": 0.49}, "vgs = 0.49"),
    ("channel_charge", {"kind": "nfet", "length": 0.5, "vgs": 3.0, "vsb": 3.41}, "vsb = 3.41"),
    ("gate_cap", {"kind": "nfet", "length": 0.49, "vgs": 3.0}, "length = 0.49"),
    ("gate_cap", {"kind": "pfet", "length": 1.0, "vgs": 5.01}, "vgs = 5.01"),
    ("pfet_dc", {"length": 1.0, "density": 1.01e-5, "vsd": 1.0}, "density = 1.01e-05"),
    ("pfet_dc", {"length": 1.0, "density": 0.99e-10, "vsd": 1.0}, "density = 9.9e-11"),
    ("pfet_dc", {"length": 1.0, "density": 1e-7, "vsd": 0.29}, "vsd = 0.29"),
    ("pfet_dc", {"length": 1.0, "density": 1e-7, "vsd": 4.51}, "vsd = 4.51"),
    ("pfet_dc", {"length": 4.01, "density": 1e-7, "vsd": 1.0}, "length = 4.01"),
    ("nfet_vth", {"length": 4.01}, "length = 4.01"),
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
    assert tables.span("ron_w", "vgs") == (1.0, 5.0)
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


# TABLE CHECK
def measured(corner):
    """One corner of the table file in the form that measure() hands to _check, every table an array."""
    def arrays(value):
        if isinstance(value, dict):
            return {key: arrays(item) for key, item in value.items()}
        return np.asarray(value, dtype=float)
    return arrays(json.loads(devices.TABLE_FILE.read_text())["corners"][corner])


@pytest.mark.parametrize("corner", devices.CORNERS)
def test_the_check_passes_each_corner_of_the_table_file(corner):
    devices._check(corner, measured(corner))


GARBLED = [
    ("ron_w", "nfet", (3, 6, 2), lambda table: table[3, 5, 2] * 1.01, "ron_w nfet falls with vgs"),
    ("ron_w", "pfet", (0, 14, 4), lambda table: table[0, 13, 4], "ron_w pfet falls with vgs"),
    ("ioff", "nfet", (2, 3), lambda table: 0.0, "ioff nfet is positive"),
    ("ioff", "pfet", (6, 6), lambda table: -1e-15, "ioff pfet is positive"),
    ("channel_charge", "nfet", (0, 8, 1), lambda table: table[0, 7, 1], "channel_charge nfet grows with vgs"),
    ("channel_charge", "pfet", (1, 0, 4), lambda table: table[1, 1, 4] * 1.01, "channel_charge pfet grows with vgs"),
    ("pfet_dc", "vsg", (2, 10, 3), lambda table: table[2, 9, 3] - 0.001, "pfet_dc vsg grows with density"),
    # at the off floor a step may stay level but never rise, and a level step under the floor fails
    ("ron_w", "pfet", (3, 1, 4), lambda table: table[3, 0, 4] * 1.01, "ron_w pfet falls with vgs"),
    ("ron_w", "nfet", (3, 1, 2), lambda table: table[3, 0, 2], "ron_w nfet falls with vgs"),
]


@pytest.mark.parametrize("name, key, point, value, rule", GARBLED)
def test_the_check_refuses_one_garbled_point(name, key, point, value, rule):
    tables = measured("ss_hot")
    table = tables[name][key]
    table[point] = value(table)
    with pytest.raises(DeviceTableError, match=f"ss_hot: {rule} at only"):
        devices._check("ss_hot", tables)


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
    worst = small_tables(900.0, 1200.0).worst("mim_density", max, field=1)
    assert worst == (pytest.approx(1.2e-16, abs=0.0), "ff_cold")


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
