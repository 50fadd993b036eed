import dataclasses
import json
import math
import tomllib

import pytest

from islotune import chip as chipfile
from islotune import cli, devices, sizing

from benchrun import operating_point


@pytest.fixture(scope="module")
def tables():
    return devices.load()


@pytest.fixture
def reference():
    return chipfile.load("chips/ref.toml")


REFERENCE_M2 = 18.74  # um, step 3's M2 for the reference chip


class _Corners:
    corners = ("tt", "ss_cold")


class _Scaled:
    """The device tables with one query multiplied by a factor."""

    def __init__(self, tables, query, factor):
        self.tables, self.query, self.factor = tables, query, factor

    def __getattr__(self, name):
        method = getattr(self.tables, name)
        if name != self.query:
            return method
        return lambda *arguments, **keywords: self.factor * method(*arguments, **keywords)


class _ByCorner:
    """Two corners of the device tables, with one query multiplied by a factor at each."""

    corners = _Corners.corners

    def __init__(self, tables, query, factors):
        self.tables, self.query, self.factors = tables, query, factors

    def __getattr__(self, name):
        method = getattr(self.tables, name)
        if name != self.query:
            return method
        return lambda kind, corner, *arguments: self.factors[corner] * method(kind, corner, *arguments)


class _Hold:
    """The device tables with every junction figure multiplied by leak and the channel charge at one V_GS by charge."""

    def __init__(self, tables, leak, vgs, charge):
        self.tables, self.leak, self.vgs, self.charge = tables, leak, vgs, charge

    def __getattr__(self, name):
        return getattr(self.tables, name)

    def junction(self, *arguments):
        return {field: self.leak * value for field, value in self.tables.junction(*arguments).items()}

    def channel_charge(self, kind, corner, length, vgs, vsb=0.0):
        factor = self.charge if vgs == self.vgs else 1.0
        return factor * self.tables.channel_charge(kind, corner, length, vgs, vsb)


class _FollowerVsg:
    """Two corners of the device tables, with the follower's |V_GS| set by corner and every source V_dsat by vdsat."""

    corners = _Corners.corners

    def __init__(self, tables, vsg, vdsat=0.05):
        self.tables, self.vsg, self.vdsat = tables, vsg, vdsat

    def __getattr__(self, name):
        return getattr(self.tables, name)

    def pfet_dc(self, corner, length, density, vsd):
        values = dict(self.tables.pfet_dc(corner, length, density, vsd))
        if vsd == sizing.FOLLOWER_VSD:
            values["vsg"] = self.vsg[corner]
        if vsd == sizing.SOURCE_VSD:
            values["vdsat"] = self.vdsat
        return values


# WORST CORNER
@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_picks_the_greater_and_the_least_in_both_orders(values):
    by_corner = dict(zip(_Corners.corners, values))
    assert sizing._worst(_Corners, by_corner.get) == (2.0, _Corners.corners[values.index(2.0)])
    assert sizing._worst(_Corners, by_corner.get, min) == (1.0, _Corners.corners[values.index(1.0)])


# STEP 1
def test_phase_budget_gives_the_reset_three_quarters_of_what_the_gaps_leave(reference):
    phases = sizing.phase_budget(reference)
    assert phases["t_reset"] == pytest.approx(0.75 * (250.0 - 15.0), rel=1e-6, abs=0.0)
    assert phases["t_recharge"] == pytest.approx(0.25 * (250.0 - 15.0), rel=1e-6, abs=0.0)
    with pytest.raises(sizing.SizingError) as error:
        sizing.phase_budget(reference, t_gap=90.0)
    assert error.value.step == 1


@pytest.mark.parametrize("share", [0.5, 0.85])
def test_phase_budget_reads_the_share_when_it_runs(reference, monkeypatch, share):
    monkeypatch.setattr(sizing, "RESET_SHARE", share)
    phases = sizing.phase_budget(reference)
    assert phases["t_reset"] == pytest.approx(share * 235.0, rel=1e-9, abs=0.0)
    assert phases["t_recharge"] == pytest.approx((1.0 - share) * 235.0, rel=1e-9, abs=0.0)


# STEPS 2 AND 3
def test_reset_switch_hand_calculation(reference, tables):
    # 176.25 ns / (100 pF * ln(3 * 63.46 mV / 1 mV)) = 335.78 ohm for R_on2 + R_on3, and
    # W3 = (3551.4 ohm um + 2347.0 ohm um / 1.11) / 335.78 ohm = 16.87 um, drawn as 2 x 8.44 um
    step = sizing.reset_switches(reference, sizing.phase_budget(reference), tables, 0.8, 1.11)
    assert step["r_sum_max"] == pytest.approx(335.78, rel=1e-3, abs=0.0)
    assert step["slow_corner"] == "ss_hot"
    assert step["ron_w"] == pytest.approx(tables.ron_w("nfet", "ss_hot", 0.8, 5.0), rel=1e-9, abs=0.0)
    assert step["ron_w_m2"] == pytest.approx(tables.ron_w("nfet", "ss_hot", 0.5, 5.0), rel=1e-9, abs=0.0)
    assert step["m3"] == {"w": 16.88, "nf": 2, "finger": 8.44, "l": 0.8}
    assert step["m2"]["l"] == sizing.LENGTH_MIN
    assert step["m2"]["w"] == pytest.approx(1.11 * step["m3"]["w"], abs=0.02)
    assert step["m2"]["w"] / step["m2"]["nf"] <= sizing.FINGER_MAX
    assert step["residual_mv"] <= 1.0 / sizing.MARGIN * 1.001


def test_reset_switch_takes_the_corner_of_the_largest_resistance_sum(reference, tables):
    # M3 six times as resistive at ss_cold: the sum is largest there, whatever M2 does
    for factors, slow in (({"tt": 1.0, "ss_cold": 6.0}, "ss_cold"), ({"tt": 6.0, "ss_cold": 1.0}, "tt")):
        scaled = _ByCorner(tables, "ron_w", factors)
        step = sizing.reset_switches(reference, sizing.phase_budget(reference), scaled, 0.8, 1.0)
        assert step["slow_corner"] == slow


def _drift_mv(chip, tables, length, width):
    return (1e3 * max(tables.ioff("nfet", corner, length, chip.vin) for corner in tables.corners) * width
            * (chip.period - chip.pulse) * 1e-9 / ((chip.cs + chip.actuator_min) * 1e-12))


def test_track_drift_pair_by_hand(reference, tables):
    # budget 0.25 * 1% * 110.505 mV = 0.2763 mV, target 0.8 of it = 0.2210 mV. At L3 = 0.8 um the off
    # current is 66.484 pA/um, so W3 <= 0.2210 mV * 100.5 pF / (66.484 pA/um * 19.75 us) = 16.92 um, and
    # k >= 2347.0 / (16.92 * 335.78 - 3551.4) = 1.103, taken as 1.11. The drawn 16.88 um drifts
    # 66.484 pA/um * 16.88 um * 19.75 us / 100.5 pF = 0.2205 mV.
    step = sizing.track_drift(reference, sizing.phase_budget(reference), tables)
    assert (step["l"], step["ratio"]) == (0.8, 1.11)
    assert step["m3"]["w"] == pytest.approx(16.88, rel=1e-6, abs=0.0)
    assert step["ioff"] == pytest.approx(66.484e-12, rel=1e-3, abs=0.0)
    assert step["leaky_corner"] == "ff_hot"
    assert step["drift_budget_mv"] == pytest.approx(0.2763, rel=1e-3, abs=0.0)
    assert step["drift_target_mv"] == pytest.approx(0.2210, rel=1e-3, abs=0.0)
    assert step["drift_mv"] == pytest.approx(0.2205, rel=1e-3, abs=0.0)
    assert step["drift_margin"] == pytest.approx(1.0 - 0.2205 / 0.2763, abs=1e-3)


def test_track_drift_solves_the_least_ratio_at_every_length(reference, tables):
    phases = sizing.phase_budget(reference)
    step = sizing.track_drift(reference, phases, tables)
    assert step["candidates"]
    for candidate in step["candidates"]:
        assert candidate["drift_mv"] <= step["drift_target_mv"]
        if candidate["ratio"] > sizing.RATIO_MIN:
            lower = round(candidate["ratio"] - sizing.RATIO_STEP, 6)
            switch = sizing.reset_switches(reference, phases, tables, candidate["l"], lower)
            assert _drift_mv(reference, tables, candidate["l"], switch["m3"]["w"]) > step["drift_target_mv"]
    assert {candidate["ratio"] for candidate in step["candidates"]} > {sizing.RATIO_MIN}


def test_least_ratio_rounds_the_solved_ratio_up(reference, tables):
    # W3 <= 16.916 um at L3 = 0.8 um gives k >= 2347.0 / (16.916 * 335.78 - 3551.4) = 1.1026, rounded up
    _, r_sum_max = sizing._reset_resistance(reference, sizing.phase_budget(reference))
    assert sizing._least_ratio(reference, r_sum_max, tables, 0.8, 16.916) == pytest.approx(1.11, abs=1e-9)
    assert sizing._least_ratio(reference, r_sum_max, tables, 0.8, 100.0) == sizing.RATIO_MIN
    assert sizing._least_ratio(reference, r_sum_max, tables, 0.8, 3551.4 / 335.78 * 0.999) is None


class _ResetTable:
    """Two corners whose nfet R_on W at VBUF is fixed, M2's at the shortest length and M3's at any other."""

    corners = _Corners.corners

    def __init__(self, values):
        self.values = values

    def ron_w(self, kind, corner, length, vgs, vsb=0.0):
        assert (kind, vgs, vsb) == ("nfet", 5.0, 0.0)
        m2, m3 = self.values[corner]
        return m2 if length == sizing.LENGTH_MIN else m3


@pytest.mark.parametrize("order", [tuple, lambda values: tuple(reversed(values))])
def test_least_ratio_takes_the_greatest_corner_in_both_orders(reference, order):
    # W3 at most 20 um on 100 ohm leaves 2000 ohm um less R_on3 W: 1500 / 1000 = 1.5 at one corner and
    # 1001 / 500 = 2.002 at the other, rounded up to 2.01
    values = dict(zip(_Corners.corners, order(((1500.0, 1000.0), (1001.0, 1500.0)))))
    assert sizing._least_ratio(reference, 100.0, _ResetTable(values), 0.8, 20.0) == pytest.approx(2.01, abs=1e-9)


@pytest.mark.parametrize("order", [tuple, lambda values: tuple(reversed(values))])
def test_least_ratio_is_never_under_one_in_both_orders(reference, order):
    # 500 / 1000 = 0.5 and 400 / 500 = 0.8, so M2 stays as wide as M3
    values = dict(zip(_Corners.corners, order(((500.0, 1000.0), (400.0, 1500.0)))))
    assert sizing._least_ratio(reference, 100.0, _ResetTable(values), 0.8, 20.0) == sizing.RATIO_MIN


@pytest.mark.parametrize("order", [tuple, lambda values: tuple(reversed(values))])
@pytest.mark.parametrize("ron_w3, least", [(1999.0, 3.0), (2000.0, None)])
def test_least_ratio_just_inside_and_at_the_room_of_one_corner(reference, order, ron_w3, least):
    # 3 / (2000 - 1999) = 3.0 over the other corner's 1.5, and no k at all where R_on3 W takes the whole 2000 ohm um
    values = dict(zip(_Corners.corners, order(((1500.0, 1000.0), (3.0, ron_w3)))))
    assert sizing._least_ratio(reference, 100.0, _ResetTable(values), 0.8, 20.0) == least


def test_track_drift_steps_the_ratio_by_a_hundredth(reference, tables, monkeypatch):
    # Started at k = 1, the drawn W3 stays over 16.916 um up to k = 1.10, where
    # (3551.4 + 2347.0 / 1.10) / 335.78 = 16.931 um is drawn as 2 x 8.47 um. At k = 1.11 the
    # 16.874 um is drawn as 16.88 um and holds. Steps of 0.02 would end at 1.12.
    monkeypatch.setattr(sizing, "M3_LENGTHS", (0.8,))
    monkeypatch.setattr(sizing, "_least_ratio", lambda *arguments: sizing.RATIO_MIN)
    phases = sizing.phase_budget(reference)
    step = sizing.track_drift(reference, phases, tables)
    assert step["ratio"] == pytest.approx(1.11, abs=1e-9)
    assert step["m3"]["w"] == pytest.approx(16.88, abs=1e-9)
    assert sizing.reset_switches(reference, phases, tables, 0.8, 1.10)["m3"]["w"] == pytest.approx(16.94, abs=1e-9)


@pytest.mark.parametrize("steps, sizes", [(10, False), (11, True)])
def test_track_drift_ratio_steps_just_past_the_limit(reference, tables, monkeypatch, steps, sizes):
    # eleven steps of 0.01 from k = 1 reach 1.11
    monkeypatch.setattr(sizing, "M3_LENGTHS", (0.8,))
    monkeypatch.setattr(sizing, "_least_ratio", lambda *arguments: sizing.RATIO_MIN)
    monkeypatch.setattr(sizing, "MAX_RATIO_STEPS", steps)
    if sizes:
        step = sizing.track_drift(reference, sizing.phase_budget(reference), tables)
        assert step["ratio"] == pytest.approx(1.11, abs=1e-9)
    else:
        with pytest.raises(sizing.SizingError) as error:
            sizing.track_drift(reference, sizing.phase_budget(reference), tables)
        assert error.value.step == 3


def test_track_drift_stop_names_the_last_ratio_tried(reference, tables, monkeypatch):
    # Ten steps from k = 1 end at 1.10, drawn as 16.94 um, which drifts
    # 66.484 pA/um * 16.94 um * 19.75 us / 100.5 pF = 0.2213 mV, over the target.
    monkeypatch.setattr(sizing, "M3_LENGTHS", (0.8,))
    monkeypatch.setattr(sizing, "_least_ratio", lambda *arguments: sizing.RATIO_MIN)
    monkeypatch.setattr(sizing, "MAX_RATIO_STEPS", 10)
    with pytest.raises(sizing.SizingError) as error:
        sizing.track_drift(reference, sizing.phase_budget(reference), tables)
    assert "L 0.8: 0.221 mV at k 1.1" in str(error.value)


class _LeakyBelow:
    """The device tables with the off current of every M3 shorter than length multiplied by a thousand."""

    def __init__(self, tables, length):
        self.tables, self.length = tables, length

    def __getattr__(self, name):
        return getattr(self.tables, name)

    def ioff(self, kind, corner, length, vds):
        factor = 1000.0 if length < self.length else 1.0
        return factor * self.tables.ioff(kind, corner, length, vds)


@pytest.mark.parametrize("order", [tuple, lambda values: tuple(reversed(values))])
def test_track_drift_reaches_the_longest_m3(reference, tables, monkeypatch, order):
    # Only L3 = 4 um holds the drift. There k = 1 and W3 = (17009.0 + 2347.0) ohm um / 335.78 ohm
    # = 57.645 um, drawn as 6 x 9.61 um, which drifts 6.9518 pA/um * 57.66 um * 19.75 us / 100.5 pF = 0.0788 mV.
    monkeypatch.setattr(sizing, "M3_LENGTHS", order(sizing.M3_LENGTHS))
    step = sizing.track_drift(reference, sizing.phase_budget(reference), _LeakyBelow(tables, 4.0))
    assert (step["l"], step["ratio"]) == (4.0, 1.0)
    assert step["m3"] == {"w": 57.66, "nf": 6, "finger": 9.61, "l": 4.0}
    assert step["drift_mv"] == pytest.approx(0.0788, rel=1e-3, abs=0.0)
    assert [candidate["l"] for candidate in step["candidates"]] == [4.0]


def test_track_drift_tries_every_length_of_the_tables(reference, tables, monkeypatch):
    # 20 times the budget is 5.53 mV, which even L3 = 0.5 um meets at k = 1 (0.877 mV)
    monkeypatch.setattr(sizing, "DRIFT_TARGET", 20.0)
    step = sizing.track_drift(reference, sizing.phase_budget(reference), tables)
    assert [candidate["l"] for candidate in step["candidates"]] == [0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 3.0, 4.0]

def test_track_drift_takes_the_least_channel_charge(reference, tables):
    step = sizing.track_drift(reference, sizing.phase_budget(reference), tables)
    least = min(step["candidates"], key=lambda candidate: candidate["charge_pc"])
    assert (step["l"], step["ratio"]) == (least["l"], least["ratio"])
    assert 1e12 * (step["q2"] + step["q3"]) == pytest.approx(least["charge_pc"], rel=1e-9, abs=0.0)
    assert sorted(candidate["charge_pc"] for candidate in step["candidates"])[1] > least["charge_pc"]


class _LongCharge:
    """The device tables with the channel charge of every length of at least 1 um scaled by a factor."""

    def __init__(self, tables, factor):
        self.tables, self.factor = tables, factor

    def __getattr__(self, name):
        return getattr(self.tables, name)

    def channel_charge(self, kind, corner, length, vgs, vsb=0.0):
        factor = self.factor if length >= 1.0 else 1.0
        return factor * self.tables.channel_charge(kind, corner, length, vgs, vsb)


@pytest.mark.parametrize("factor, longer", [(1.0, False), (0.01, True)])
def test_track_drift_moves_to_a_longer_m3_when_its_charge_is_less(reference, tables, factor, longer):
    step = sizing.track_drift(reference, sizing.phase_budget(reference), _LongCharge(tables, factor))
    assert (step["l"] >= 1.0) == longer


@pytest.mark.parametrize("order", [tuple, lambda values: tuple(reversed(values))])
def test_track_drift_takes_the_same_pair_whatever_the_order_of_the_lengths(reference, tables, monkeypatch, order):
    monkeypatch.setattr(sizing, "M3_LENGTHS", order(sizing.M3_LENGTHS))
    step = sizing.track_drift(reference, sizing.phase_budget(reference), tables)
    assert (step["l"], step["ratio"]) == (0.8, 1.11)


def test_track_drift_sizes_the_second_chip_with_a_fifth_in_hand(tables):
    # W3 <= 0.1319 mV * 48 pF / (41.345 pA/um * 19.75 us) = 7.753 um at L3 = 1 um, and
    # k >= 2347.0 / (7.753 * 706.42 - 4323.8) = 2.036, taken as 2.04
    second = chipfile.load("chips/cs47.toml")
    step = sizing.track_drift(second, sizing.phase_budget(second), tables)
    assert (step["l"], step["ratio"]) == (1.0, 2.04)
    assert step["m3"]["w"] == pytest.approx(7.75, rel=1e-6, abs=0.0)
    assert step["drift_mv"] <= 0.8 * step["drift_budget_mv"]


def _floor_mv(chip, tables, length):
    phases = sizing.phase_budget(chip)
    _, r_sum_max = sizing._reset_resistance(chip, phases)
    least = max(tables.ron_w("nfet", corner, length, chip.vbuf) for corner in tables.corners) / r_sum_max
    return _drift_mv(chip, tables, length, least)


@pytest.mark.parametrize("past, sizes", [(0.999, False), (1.02, True)])
def test_track_drift_just_past_the_floor_of_one_length(reference, tables, monkeypatch, past, sizes):
    # the target at a hair under, or a little over, the drift of M3 alone at L3 = 1 um
    monkeypatch.setattr(sizing, "M3_LENGTHS", (1.0,))
    budget = 0.25 * 0.01 * 110.505
    monkeypatch.setattr(sizing, "DRIFT_TARGET", past * _floor_mv(reference, tables, 1.0) / budget)
    if sizes:
        step = sizing.track_drift(reference, sizing.phase_budget(reference), tables)
        assert step["ratio"] > 10.0
        assert step["drift_mv"] <= step["drift_target_mv"]
    else:
        with pytest.raises(sizing.SizingError) as error:
            sizing.track_drift(reference, sizing.phase_budget(reference), tables)
        assert error.value.step == 3
        assert "L 1:" in str(error.value)


def test_track_drift_fails_with_its_numbers_when_no_length_holds(reference, tables):
    fast = chipfile.parse({**reference.__dict__, "rate": 5.0})
    with pytest.raises(sizing.SizingError) as error:
        sizing.track_drift(fast, sizing.phase_budget(fast), tables)
    assert error.value.step == 3
    message = str(error.value)
    assert "0.8 of the 0.276 mV budget" in message
    assert "L 0.5:" in message and "L 4:" in message


def test_m3_channel_charge_matches_a_direct_operating_point(reference, tables, tmp_path):
    # the drawn M3 with drain and source at VSS, gate at 0 V and at VBUF; q3 is half of the difference
    step = sizing.track_drift(reference, sizing.phase_budget(reference), tables)
    m3 = step["m3"]
    body = f"Vg g 0 dc {{gate}}\nXM3 0 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={m3['w']:g} L={m3['l']:g} nf={m3['nf']}"
    charge = "@m.xm3.msky130_fd_pr__nfet_g5v0d10v5[qg]"
    gate = {}
    for volts in (0.0, 5.0):
        folder = tmp_path / f"gate_{volts:g}"
        folder.mkdir()
        gate[volts] = operating_point(folder, step["charge_corner"], body.format(gate=volts), {"qg": charge})["qg"]
    assert step["q3"] == pytest.approx(0.5 * (gate[5.0] - gate[0.0]), rel=0.05, abs=0.0)


# STEP 4
def test_recharge_switch_hand_calculation(reference, tables):
    # 58.75 ns / ((100 * 4 / 104 pF + 20 fF + 0.74 fF/um * 18.74 um) * ln(3 * 3.3 V / 1 mV))
    step = sizing.recharge_switch(reference, sizing.phase_budget(reference), tables, REFERENCE_M2)
    c_series = 400.0 / 104.0 * 1e-12 + 20e-15 + 0.74e-15 * 18.74
    assert step["r_on_max"] == pytest.approx(58.75e-9 / (c_series * math.log(9900.0)), rel=1e-6, abs=0.0)
    assert step["r_on"] <= step["r_on_max"]


def test_transmission_gate_takes_both_halves_at_the_slowest_corner_and_supply(reference, tables):
    step = sizing.recharge_switch(reference, sizing.phase_budget(reference), tables, REFERENCE_M2)
    parallel = {(corner, vbuf): 1.0 / (1.0 / tables.ron_w("nfet", corner, 0.5, vbuf - 3.3, 3.3)
                                       + 1.0 / tables.ron_w("pfet", corner, 0.5, 3.3, vbuf - 3.3))
                for corner in tables.corners for vbuf in (5.0, 4.5)}
    slow = max(parallel, key=parallel.get)
    assert slow == ("ss_hot", 4.5)
    assert (step["slow_corner"], step["slow_supply"]) == slow
    assert step["ron_w"] == pytest.approx(parallel[slow], rel=1e-9, abs=0.0)
    # with 1.2 V of gate drive the nfet half carries almost nothing
    assert step["ron_w"] > 0.95 * tables.ron_w("pfet", "ss_hot", 0.5, 3.3, 1.2)
    assert step["ron_w"] < 0.8 * tables.ron_w("nfet", "ss_hot", 0.5, 1.7, 3.3)


class _SlowAtVbuf:
    """The device tables with both halves of M1 ten times more resistive at 5.0 V than measured."""

    def __init__(self, tables):
        self.tables = tables

    def __getattr__(self, name):
        return getattr(self.tables, name)

    def ron_w(self, kind, corner, length, vgs, vsb=0.0):
        value = self.tables.ron_w(kind, corner, length, vgs, vsb)
        at_vbuf = (vgs if kind == "nfet" else vsb) == pytest.approx(1.7)
        return 10.0 * value if at_vbuf else value


def test_transmission_gate_takes_the_supply_of_more_resistance_in_both_orders(reference, tables):
    step = sizing.recharge_switch(reference, sizing.phase_budget(reference), _SlowAtVbuf(tables), REFERENCE_M2)
    assert step["slow_supply"] == 5.0
    assert step["slow_corner"] == "ss_hot"
    low = sizing.recharge_switch(reference, sizing.phase_budget(reference), tables, REFERENCE_M2)
    assert low["slow_supply"] == 4.5
    assert step["ron_w"] > low["ron_w"]


@pytest.mark.parametrize("vbuf", [
    4.5, pytest.param(5.0, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                   reason="listed in tests/misses.md: the table's R_on W reads 7% high at 5.0 V"))])
def test_transmission_gate_matches_a_direct_operating_point(reference, tables, tmp_path, vbuf):
    # both halves of M1 at its drawn size at ss 125 C, VIN at 3.3 V on one side and 50 mV less on the other
    step = sizing.recharge_switch(reference, sizing.phase_budget(reference), tables, REFERENCE_M2)
    size = f"W={step['w']:g} L=0.5 nf={step['nf']}"
    body = (f"Vbuf b 0 dc {vbuf:g}\nVin s 0 dc 3.3\nVa a 0 dc 3.25\n"
            f"XN s b a 0 sky130_fd_pr__nfet_g5v0d10v5 {size}\nXP s 0 a b sky130_fd_pr__pfet_g5v0d10v5 {size}")
    values = operating_point(tmp_path, "ss_hot", body, {"ron": "0.05 / abs(i(vin))"})
    ron_w = 1.0 / (1.0 / tables.ron_w("nfet", "ss_hot", 0.5, vbuf - 3.3, 3.3)
                   + 1.0 / tables.ron_w("pfet", "ss_hot", 0.5, 3.3, vbuf - 3.3))
    assert ron_w / step["w"] == pytest.approx(values["ron"], rel=0.03, abs=0.0)


@pytest.mark.parametrize("factors", [(1.0, 1.2), (1.2, 1.0)])
def test_recharge_residual_is_taken_at_the_corner_of_most_resistance_in_both_orders(reference, tables, factors):
    stub = _ByCorner(tables, "ron_w", dict(zip(_Corners.corners, factors)))
    step = sizing.recharge_switch(reference, sizing.phase_budget(reference), stub, REFERENCE_M2)
    slow = _Corners.corners[factors.index(1.2)]
    assert step["slow_corner"] == step["residual_corner"] == slow
    assert step["residual_mv"] == max(step["residual_by_corner_mv"].values())
    assert step["residual_mv"] > min(step["residual_by_corner_mv"].values())


def test_inverter_width_by_hand_when_it_is_above_the_minimum(reference, tables):
    # The drawn M1 needs far less than the minimum width, so the gate is made 300 times larger here.
    step = sizing.recharge_switch(reference, sizing.phase_budget(reference), _Scaled(tables, "gate_cap", 300.0), REFERENCE_M2)
    gate = 300.0 * tables.gate_cap("nfet", "tt", 0.5, 5.0) * step["w"] * 0.5
    assert step["gate_cap"] == pytest.approx(gate, rel=1e-9, abs=0.0)
    for kind in ("n", "p"):
        ron_w = max(tables.ron_w(f"{kind}fet", corner, 0.5, 5.0) for corner in tables.corners)
        need = ron_w * gate * math.log(2.0) / 1e-9   # a fifth of the 5 ns gap
        inverter = step["inverter"][kind]
        assert need > sizing.WIDTH_MIN
        assert need <= inverter["w"] <= need + 0.01 * inverter["nf"], (kind, need, inverter)


class _FixedGate:
    """Two corners whose M1 and inverter R_on W are fixed by bias, 1.5 times higher at the slow corner.

    At 5.0 V both halves of M1 give 2000 ohm um, 1000 ohm um in parallel. At 4.5 V the nfet gives
    6000 and the pfet 3000 ohm um, 2000 ohm um in parallel. Any other bias is a KeyError.
    """

    corners = _Corners.corners
    RON_W = {("nfet", 1.7, 3.3): 2000.0, ("pfet", 3.3, 1.7): 2000.0, ("nfet", 1.2, 3.3): 6000.0,
             ("pfet", 3.3, 1.2): 3000.0, ("nfet", 5.0, 0.0): 1000.0, ("pfet", 5.0, 0.0): 1000.0}

    def __init__(self, tables, slow):
        self.tables, self.slow = tables, slow

    def __getattr__(self, name):
        return getattr(self.tables, name)

    def ron_w(self, kind, corner, length, vgs, vsb=0.0):
        assert length == sizing.LENGTH_MIN
        factor = 1.5 if corner == self.slow else 1.0
        return factor * self.RON_W[(kind, round(vgs, 6), round(vsb, 6))]


@pytest.mark.parametrize("slow", _Corners.corners)
def test_recharge_residual_by_hand_at_each_corner_and_supply(reference, tables, slow):
    # C = 400 / 104 pF + 20 fF + 0.74 fF/um * 18.74 um = 3.8800 pF, and R_on may be at most
    # 58.75 ns / (3.8800 pF ln 9900) = 1645.78 ohm. The slow corner at 4.5 V gives 3000 ohm um, so M1 is
    # 1.823 um, drawn as 1.83 um. The bench reads 57.75 ns after D falls, 1 ns before H falls.
    #   slow, 4.5 V: 1639.34 ohm, tau 6.3607 ns, 3.3 V exp(-9.0792) = 0.37624 mV
    #   other, 4.5 V: 1092.90 ohm, tau 4.2405 ns, 3.3 V exp(-13.6188) = 4.0174e-3 mV
    #   slow, 5.0 V: 819.67 ohm, tau 3.1803 ns, 3.3 V exp(-18.1584) = 4.2896e-5 mV
    #   other, 5.0 V: 546.45 ohm, tau 2.1202 ns, 3.3 V exp(-27.2376) = 4.8907e-9 mV
    # Read 2 ns later, the first would be 0.275 mV.
    other = _Corners.corners[1 - _Corners.corners.index(slow)]
    step = sizing.recharge_switch(reference, sizing.phase_budget(reference), _FixedGate(tables, slow), REFERENCE_M2)
    assert step["c_series"] == pytest.approx(3.880021e-12, rel=1e-6, abs=0.0)
    assert step["r_on_max"] == pytest.approx(1645.78, rel=1e-5, abs=0.0)
    assert (step["w"], step["nf"]) == (1.83, 1)
    assert (step["slow_corner"], step["slow_supply"]) == (slow, 4.5)
    low, high = step["residual_low_by_corner_mv"], step["residual_by_corner_mv"]
    assert low[slow] == pytest.approx(0.37624, rel=1e-4, abs=0.0)
    assert low[other] == pytest.approx(4.0174e-3, rel=1e-4, abs=0.0)
    assert high[slow] == pytest.approx(4.2896e-5, rel=1e-4, abs=0.0)
    assert high[other] == pytest.approx(4.8907e-9, rel=1e-4, abs=0.0)
    assert (step["residual_corner"], step["residual_mv"]) == (slow, high[slow])


def test_recharge_residual_of_the_reference_chip_by_hand(reference, tables):
    # R_on W of 10327 ohm um at ss 125 C and 4.5 V over the drawn 6.28 um is 1644.4 ohm, whose time
    # constant on 3.8800 pF is 6.380 ns, so 3.3 V exp(-57.75 ns / 6.380 ns) = 0.387 mV. The tight window
    # holds the time of the reading, which moves it 27% per 2 ns.
    step = sizing.recharge_switch(reference, sizing.phase_budget(reference), tables, REFERENCE_M2)
    assert step["w"] == pytest.approx(6.28, abs=1e-9)
    assert step["residual_low_by_corner_mv"]["ss_hot"] == pytest.approx(0.387, rel=0.02, abs=0.0)
    predicted = sizing.size(reference, tables)["predictions"]
    assert predicted["recharge_low_tt_mv"] == step["residual_low_by_corner_mv"]["tt"]
    assert predicted["recharge_mv"] == step["residual_mv"]


@pytest.mark.parametrize("m2_width, c_series", [(18.74, 3.880021e-12), (1000.0, 4.606154e-12)])
def test_recharge_node_adds_the_va_node(reference, tables, m2_width, c_series):
    # 400 / 104 pF + 20 fF + 0.74 fF/um * W2: 3.8462 + 0.0339 pF, and with 1000 um of M2 3.8462 + 0.7600 pF,
    # where taking the VA node away would leave 3.0862 pF
    step = sizing.recharge_switch(reference, sizing.phase_budget(reference), tables, m2_width)
    assert step["c_series"] == pytest.approx(c_series, rel=1e-6, abs=0.0)
    assert step["r_on_max"] == pytest.approx(58.75e-9 / (c_series * math.log(9900.0)), rel=1e-6, abs=0.0)


# STEP 5
def test_hold_meets_droop_and_pedestal_with_margin(reference, tables):
    follower = sizing.follower_bias(reference, tables)
    step = sizing.hold(reference, sizing.phase_budget(reference), tables, follower)
    assert step["droop_mv"] <= 2.0 / sizing.MARGIN
    assert step["pedestal_mv"] <= 5.0 / sizing.MARGIN
    assert step["single_pedestal_mv"] <= 5.0
    assert step["r_on"] * (step["c_hold"] + step["c_gate"]) <= 0.1 * reference.pulse * 1e-9
    # gmin alone puts 1.7 pA on a node 1.7 V below its well
    assert step["i_leak"] >= 1.7e-12


def _hold_settling(reference, tables, follower, width, monkeypatch):
    monkeypatch.setattr(sizing, "HOLD_WIDTHS", (width,))
    step = sizing.hold(dataclasses.replace(reference, pulse=1e6), None, tables, follower)
    return step["r_on"] * (step["c_hold"] + step["c_gate"])


@pytest.mark.parametrize("order", [tuple, lambda values: tuple(reversed(values))])
def test_hold_takes_the_narrowest_width_that_settles(reference, tables, monkeypatch, order):
    follower = sizing.follower_bias(reference, tables)
    widths = sizing.HOLD_WIDTHS
    settling = {width: _hold_settling(reference, tables, follower, width, monkeypatch) for width in widths}
    # a pulse that the narrowest width just misses
    limit = 0.5 * (settling[min(widths)] + min(settling.values()))
    meets = [width for width in widths if settling[width] <= limit]
    assert meets and min(widths) not in meets
    monkeypatch.setattr(sizing, "HOLD_WIDTHS", order(widths))
    step = sizing.hold(dataclasses.replace(reference, pulse=10.0 * limit * 1e9), None, tables, follower)
    assert step["w"] == pytest.approx(min(meets), rel=1e-6, abs=0.0)


@pytest.mark.parametrize("factors", [(1.0, 1.2), (1.2, 1.0)])
def test_pedestal_is_taken_at_the_corner_of_most_charge_in_both_orders(reference, tables, factors):
    follower = sizing.follower_bias(reference, tables)
    stub = _ByCorner(tables, "channel_charge", dict(zip(_Corners.corners, factors)))
    step = sizing.hold(reference, None, stub, follower)
    most = _Corners.corners[factors.index(1.2)]
    v_a, v_b = 3.3, 3.3 * 100.0 / 104.0
    difference = abs(tables.channel_charge("pfet", most, 0.5, v_a, 5.0 - v_a)
                     - tables.channel_charge("pfet", most, 0.5, v_b, 5.0 - v_b))
    assert step["pedestal_corner"] == most
    node = step["c_hold"] + step["c_gate"]
    assert step["pedestal_mv"] == pytest.approx(1e3 * 1.2 * 0.5 * 0.42 * 0.5 * difference / node, rel=1e-6, abs=0.0)


@pytest.mark.parametrize("factors", [(1.0, 1.2), (1.2, 1.0)])
def test_single_branch_step_is_taken_at_the_corner_of_most_charge_in_both_orders(reference, tables, factors):
    follower = sizing.follower_bias(reference, tables)
    step = sizing.hold(reference, None, _ByCorner(tables, "channel_charge", dict(zip(_Corners.corners, factors))),
                       follower)
    most = _Corners.corners[factors.index(1.2)]
    v_b = 3.3 * 100.0 / 104.0
    charge = 1.2 * tables.channel_charge("pfet", most, 0.5, v_b, 5.0 - v_b)
    node = step["c_hold"] + step["c_gate"]
    assert step["single_pedestal_mv"] == pytest.approx(1e3 * 0.5 * 0.42 * 0.5 * charge / node, rel=1e-6, abs=0.0)


@pytest.mark.parametrize("leak, charge_a, named", [(1.0, 1.0, "single step"), (300.0, 1.0, "droop"),
                                                    (1.0, 3.0, "pedestal")])
def test_hold_names_the_rule_that_sets_the_capacitor(reference, tables, leak, charge_a, named):
    """The reference chip's hold capacitor is set by the single-branch step. Tables with 300 times the
    junction leakage set it by droop, and tables with three times the channel charge at V_A by the pedestal."""
    follower = sizing.follower_bias(reference, tables)
    v_a, v_b = 3.3, 3.3 * 100.0 / 104.0
    stub = _Hold(tables, leak, v_a, charge_a)
    step = sizing.hold(dataclasses.replace(reference, pulse=1e6), None, stub, follower)
    # each rule's capacitance by hand
    charge = {corner: (stub.channel_charge("pfet", corner, 0.5, v_a, 5.0 - v_a),
                       stub.channel_charge("pfet", corner, 0.5, v_b, 5.0 - v_b)) for corner in tables.corners}
    half = 0.5 * 0.42 * 0.5
    junction = {corner: stub.junction("pfet", corner, 1.7) for corner in tables.corners}
    i_leak = max(j["leak_area"] * 0.42 * 0.29 + j["leak_perimeter"] * (0.42 + 2 * 0.29) for j in junction.values())
    need = {"droop": 3.0 * (i_leak + 1.7e-12) * 20e-6 / 2e-3,
            "pedestal": 3.0 * half * max(abs(q_a - q_b) for q_a, q_b in charge.values()) / 5e-3 - step["c_gate"],
            "single step": half * max(q_b for _, q_b in charge.values()) / 5e-3 - step["c_gate"]}
    assert max(need, key=need.get) == named
    assert step["sized_by"] == named


def test_hold_figures_by_hand(reference, tables):
    follower = sizing.follower_bias(reference, tables)
    step = sizing.hold(reference, sizing.phase_budget(reference), tables, follower)
    node = step["c_hold"] + step["c_gate"]
    area, perimeter = 0.42 * 0.29, 0.42 + 2 * 0.29
    leak = max(tables.junction("pfet", corner, 1.7)["leak_area"] * area
               + tables.junction("pfet", corner, 1.7)["leak_perimeter"] * perimeter for corner in tables.corners)
    assert step["i_leak"] == pytest.approx(leak + 1.7e-12, rel=1e-6, abs=0.0)
    assert step["droop_mv"] == pytest.approx(1e3 * step["i_leak"] * 20e-6 / node, rel=1e-9, abs=0.0)
    # single-branch step at typical, half of M5's channel charge with V_B at 3.3 V * 100 / 104
    v_b = 3.3 * 100.0 / 104.0
    charge = tables.channel_charge("pfet", "tt", 0.5, v_b, 5.0 - v_b)
    assert step["single_pedestal_tt_mv"] == pytest.approx(1e3 * 0.5 * 0.42 * 0.5 * charge / node, rel=1e-6, abs=0.0)
    # C_gate of a 199.8/0.5 follower, 8.5 fF scaled from 40/1
    assert (follower["w"], follower["l"]) == (pytest.approx(199.8, abs=1e-9), 0.5)
    assert step["c_gate"] == pytest.approx(8.5e-15 * 199.8 * 0.5 / 40.0, rel=1e-9, abs=0.0)


def test_hold_fails_when_no_switch_settles_its_gate(reference, tables):
    short = chipfile.parse({**reference.__dict__, "pulse": 20.0})
    follower = sizing.follower_bias(reference, tables)
    with pytest.raises(sizing.SizingError) as error:
        sizing.hold(short, {"t_gap": 1.0, "t_reset": 8.0, "t_recharge": 8.0}, tables, follower)
    assert error.value.step == 5


# STEP 6
# The chip checks refuse every vbuf but the sign-off supply, so the headroom cases are built as a
# Chip directly and held against the step alone.
def test_follower_bandwidth_hand_calculation(reference, tables):
    step = sizing.follower_bias(reference, tables)
    # 3 ln(100) / (2 pi 250 ns) = 8.795 MHz into 1.2 pF
    assert step["f3db"] == pytest.approx(8.795e6, rel=1e-3, abs=0.0)
    assert step["gm_needed"] == pytest.approx(2.0 * math.pi * 8.795e6 * 1.2e-12, rel=1e-3, abs=0.0)
    assert step["current"] * step["gm_over_i"] >= step["gm_needed"]
    assert step["gm_over_i"] >= sizing.FOLLOWER_GM_OVER_I


def test_follower_bandwidth_of_a_600_ns_pulse_is_set_by_the_settling_row(tables):
    chip = chipfile.load("tests/cases/chips27/cs180_p600_r30.toml")
    step = sizing.follower_bias(chip, tables)
    # 3 ln(100) / (2 pi 250 ns) = 8.795 MHz, where the pulse's own 600 ns gave 3.665 MHz
    assert step["f3db"] == pytest.approx(8.795e6, rel=1e-3, abs=0.0)
    assert step["gm_needed"] == pytest.approx(2.0 * math.pi * 8.795e6 * 1.2e-12, rel=1e-3, abs=0.0)
    # the reference chip's follower, which the same gm into the same load and supplies gives
    assert step["current"] == pytest.approx(4.48e-6, rel=1e-6, abs=0.0)


@pytest.mark.parametrize("pulse, f3db", [(249.0, 8.8305e6), (250.0, 8.7952e6), (251.0, 8.7952e6), (400.0, 8.7952e6),
                                         (150.0, 14.6587e6)])
def test_follower_bandwidth_takes_the_shorter_of_the_pulse_and_the_settling_row(reference, tables, pulse, f3db):
    chip = chipfile.parse({**dataclasses.asdict(reference), "pulse": pulse})
    assert sizing.follower_bias(chip, tables)["f3db"] == pytest.approx(f3db, rel=1e-4, abs=0.0)


def test_follower_settling_time_is_the_settling_rows_limit():
    rows = {}
    for path in ("signoff/dacea.limits.toml", "signoff/dacea.toml"):
        rows.update({row["name"]: row for row in tomllib.loads(open(path).read())["spec"]})
    assert (rows["settling"]["max"], rows["settling"]["unit"]) == (sizing.SETTLE_TIME, "ns")
    assert (rows["settling_low_supply"]["max"], rows["settling_low_supply"]["unit"]) == (sizing.SETTLE_TIME, "ns")


def test_follower_headroom_fails_the_step_with_its_corner(reference, tables):
    low = dataclasses.replace(reference, vbuf=4.6)
    with pytest.raises(sizing.SizingError) as error:
        sizing.follower_bias(low, tables)
    assert error.value.step == 6
    assert "ss_cold" in str(error.value)
    assert "4.14 V" in str(error.value)


@pytest.mark.parametrize("vsg", [(0.9, 1.0), (1.0, 0.9)])
def test_follower_headroom_takes_the_corner_of_least_room_in_both_orders(reference, tables, vsg):
    stub = _FollowerVsg(tables, dict(zip(_Corners.corners, vsg)))
    step = sizing.follower_bias(reference, stub)
    tight = _Corners.corners[vsg.index(1.0)]
    other = _Corners.corners[vsg.index(0.9)]
    assert step["headroom_corner"] == tight
    assert step["headroom_v"] == pytest.approx(5.0 - 3.3 - 1.0, rel=1e-6, abs=0.0)
    # V_IN + |V_GS| + V_dsat at each corner
    assert step["least_vbuf"][tight] == pytest.approx(4.35, rel=1e-9, abs=0.0)
    assert step["least_vbuf"][other] == pytest.approx(4.25, rel=1e-9, abs=0.0)
    assert step["supply_low"] == pytest.approx(4.5, rel=1e-9, abs=0.0)


@pytest.mark.parametrize("vsg", [(0.9, 1.0), (1.0, 0.9)])
def test_follower_headroom_just_holds_and_just_fails(reference, tables, vsg):
    """At 0.9 vbuf the follower must leave three times V_dsat: 3.3 + 1.0 + 3 * 0.05 = 4.45 V, so vbuf 4.9444 V."""
    stub = _FollowerVsg(tables, dict(zip(_Corners.corners, vsg)))
    sizing.follower_bias(dataclasses.replace(reference, vbuf=4.95), stub)
    with pytest.raises(sizing.SizingError) as error:
        sizing.follower_bias(dataclasses.replace(reference, vbuf=4.94), stub)
    assert error.value.step == 6
    assert f"headroom at {_Corners.corners[vsg.index(1.0)]}" in str(error.value)


def test_follower_headroom_least_vbuf_of_the_reference_chip(reference, tables):
    step = sizing.follower_bias(reference, tables)
    source = step["source"]
    for corner in tables.corners:
        vsg = tables.pfet_dc(corner, 0.5, step["density"], 4.0)["vsg"]
        vdsat = tables.pfet_dc(corner, 2.0, source["density"], 0.5)["vdsat"]
        assert step["least_vbuf"][corner] == pytest.approx(3.3 + vsg + vdsat, rel=1e-9, abs=0.0)
        # the step's rule: three times V_dsat fits under 4.5 V
        assert 3.3 + vsg + 3.0 * vdsat <= 4.5
    assert step["headroom_corner"] == "ss_cold"
    assert 4.2 < step["least_vbuf"]["ss_cold"] < 4.5


@pytest.mark.parametrize("lengths", [(0.5, 2.0), (2.0, 0.5)])
def test_follower_step_takes_the_least_gate_area_in_both_orders(reference, tables, monkeypatch, lengths):
    """At L = 2 um the same gm/I needs more than eight times the gate area of M6 to M9 and MB."""
    def area(step):
        return 2.0 * step["w"] * step["l"] + (2 + sizing.MIRROR_RATIO) * step["source"]["w"] * step["source"]["l"]

    monkeypatch.setattr(sizing, "FOLLOWER_LENGTHS", (2.0,))
    long = sizing.follower_bias(reference, tables)
    monkeypatch.setattr(sizing, "FOLLOWER_LENGTHS", lengths)
    step = sizing.follower_bias(reference, tables)
    assert (long["l"], step["l"]) == (2.0, 0.5)
    assert area(step) < 1200.0 < 8.0 * area(step) < area(long)


# STEP 7
def test_bias_branch_gives_the_follower_current_at_typical(reference, tables):
    follower = sizing.follower_bias(reference, tables)
    bias = sizing.bias_branch(reference, follower, tables)
    resistance = bias["segments"] * bias["segment_l"] * tables.res_sheet("tt")
    assert (reference.vbuf - bias["vsg"]) / resistance / bias["ratio"] == pytest.approx(follower["current"], rel=0.01, abs=0.0)
    assert bias["current_spread"]["tt"] == pytest.approx(follower["current"], rel=0.02, abs=0.0)
    assert bias["segment_l"] <= sizing.RES_SEGMENT_MAX


# STEP 8
def test_predictions_at_a_tenth_of_the_bias_exceed_the_pulse(reference, tables):
    predicted = sizing.size(reference, tables)["predictions"]
    assert predicted["settle_ns"] < reference.pulse < predicted["settle_tenth_ns"]
    assert predicted["quiescent_ua"] < 100.0


@pytest.mark.parametrize("spread", [(4e-6, 6e-6), (6e-6, 4e-6)])
def test_settling_is_predicted_at_the_least_corner_current_in_both_orders(reference, tables, spread):
    steps = sizing.size(reference, tables)
    steps["bias"] = {**steps["bias"], "current_spread": dict(zip(_Corners.corners, spread))}
    predicted = sizing.predictions(reference, steps, tables)
    least = _Corners.corners[spread.index(4e-6)]
    follower = steps["follower"]
    gm = tables.pfet_dc("tt", 0.5, follower["density"] * 4e-6 / follower["current"], 4.0)["gm_over_i"] * 4e-6
    span = 3.3 * (1.0 - 100.0 / 104.0) - 3.3 * (1.0 - 100.0 / 100.5)
    hand = 1e9 * (span * 1.2e-12 / 4e-6 + 1.2e-12 / gm * math.log(100.0))
    assert predicted["least_current_corner"] == least
    assert predicted["settle_ns"] == pytest.approx(hand, rel=1e-3, abs=0.0)
    # and again at a tenth of the least current, 0.4 uA
    gm_tenth = tables.pfet_dc("tt", 0.5, follower["density"] * 0.4e-6 / follower["current"], 4.0)["gm_over_i"] * 0.4e-6
    tenth = 1e9 * (span * 1.2e-12 / 0.4e-6 + 1.2e-12 / gm_tenth * math.log(100.0))
    assert predicted["settle_tenth_ns"] == pytest.approx(tenth, rel=1e-3, abs=0.0)


def test_quiescent_current_and_gain_by_hand(reference, tables):
    steps = sizing.size(reference, tables)
    predicted = steps["predictions"]
    # 4 * 4.48 uA in the bias branch and 4.48 uA in each follower
    assert steps["follower"]["current"] == pytest.approx(4.48e-6, rel=1e-6, abs=0.0)
    assert predicted["quiescent_ua"] == pytest.approx(6 * 4.48, rel=1e-6, abs=0.0)
    follower = tables.pfet_dc("tt", 0.5, steps["follower"]["density"], 4.0)
    source = tables.pfet_dc("tt", 2.0, steps["follower"]["source"]["density"], 0.5)
    loss = (follower["gds_over_i"] + source["gds_over_i"]) / follower["gm_over_i"]
    assert predicted["gain_error_pct"] == pytest.approx(-100.0 * loss / (1.0 + loss), rel=1e-6, abs=0.0)
    assert predicted["gain_error_pct"] < 0.0


def test_reset_predictions_by_hand(reference, tables):
    step = sizing.track_drift(reference, sizing.phase_budget(reference), tables)
    assert (step["m2"]["l"], step["m3"]["l"]) == (0.5, 0.8)
    # v_start e^(-176.25 ns / (R_on2 + R_on3) 100 pF), M2 at L = 0.5 um and M3 at 0.8 um
    v_start = 3.3 * 4.0 / (2.0 * 104.0)   # V_IN C_max / (2 (C_S + C_max))
    r_sum = (tables.ron_w("nfet", "ss_hot", 0.5, 5.0) / step["m2"]["w"]
             + tables.ron_w("nfet", "ss_hot", 0.8, 5.0) / step["m3"]["w"])
    assert step["residual_mv"] == pytest.approx(1e3 * v_start * math.exp(-176.25e-9 / (r_sum * 100e-12)), rel=1e-6, abs=0.0)
    # half of each switch's channel charge at the corner of most charge, ff at 125 C
    assert step["charge_corner"] == "ff_hot"
    q2 = 0.5 * step["m2"]["w"] * 0.5 * tables.channel_charge("nfet", "ff_hot", 0.5, 5.0)
    q3 = 0.5 * step["m3"]["w"] * 0.8 * tables.channel_charge("nfet", "ff_hot", 0.8, 5.0)
    assert (step["q2"], step["q3"]) == (pytest.approx(q2, rel=1e-9, abs=0.0), pytest.approx(q3, rel=1e-9, abs=0.0))
    assert step["injection_offset_mv"] == pytest.approx(1e3 * q3 / (100.5e-12 + step["c_drain"]), rel=1e-9, abs=0.0)
    # both over the VA node, C_min + 20 fF + 0.74 fF/um of M2 + M3's drain
    va = 20e-15 + 0.74e-15 * step["m2"]["w"]
    assert step["excursion_mv"] == pytest.approx(1e3 * (q2 + q3) / (0.5e-12 + va + step["c_drain"]), rel=1e-9, abs=0.0)
    # drain of M3, two fingers of 8.44 um in two strips of 0.29 um at typical
    junction = tables.junction("nfet", "tt", 3.3)
    c_drain = (junction["cap_area"] * 8.44 * 0.29 * 2 + junction["cap_perimeter"] * (8.44 + 0.58) * 2)
    assert step["c_drain"] == pytest.approx(c_drain, rel=1e-9, abs=0.0)


def test_intercept_prediction_by_hand(reference, tables):
    steps = sizing.size(reference, tables)
    reset, predicted = steps["reset"], steps["predictions"]
    # V_IN C_drain / C_S + q3 / (C_S + C_mid), through the follower's gain
    intercept = 3.3 * reset["c_drain"] / 100e-12 + reset["q3"] / (102.25e-12)
    assert predicted["intercept_mv"] == pytest.approx(1e3 * predicted["gain"] * intercept, rel=1e-9, abs=0.0)


# COMMAND
def test_size_command_writes_every_step(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["size", "chips/ref.toml"]) == 0
    record = json.loads((tmp_path / "build" / "ref" / "sizing.json").read_text())
    assert [entry["step"] for entry in record["steps"]] == list(range(1, 9))
    for entry in record["steps"]:
        assert entry["equation"] and entry["inputs"] and entry["result"]
    assert record["devices"]["devices"]["M3"]["w"] == record["steps"][2]["result"]["m3"]["w"]


def test_failed_step_keeps_the_earlier_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    earlier = tmp_path / "build" / "ref"
    earlier.mkdir(parents=True)
    (earlier / "sizing.json").write_text("earlier build\n")
    slow = tmp_path / "ref.toml"
    slow.write_text(open("chips/ref.toml").read().replace("rate = 50.0", "rate = 5.0"))
    assert cli.main(["build", str(slow)]) == 3
    assert "step 3" in capsys.readouterr().err
    assert (earlier / "sizing.json").read_text() == "earlier build\n"
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["ref"]


def test_missing_device_tables_stop_the_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(devices, "TABLE_FILE", tmp_path / "none.json")
    assert cli.main(["size", "chips/ref.toml"]) == 4
    assert "make tables" in capsys.readouterr().err
    assert not (tmp_path / "build" / "ref").exists()


def test_failed_extraction_puts_the_earlier_build_back(tmp_path, monkeypatch, capsys):
    from islotune import layout, parasitics

    def no_layout(chip, steps, table, folder, lef_must_match=True):
        (folder / f"dacea_{chip.name}.gds").write_text("new layout\n")

    def failing(chip, folder, root=None):
        raise parasitics.ParasiticsError("signoff extract failed (exit 1)")

    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(layout, "build", no_layout)
    monkeypatch.setattr(parasitics, "report", failing)
    earlier = tmp_path / "build" / "ref"
    earlier.mkdir(parents=True)
    (earlier / "sizing.json").write_text("earlier build\n")
    assert cli.main(["build", "chips/ref.toml"]) == 4
    assert "signoff extract failed" in capsys.readouterr().err
    assert (earlier / "sizing.json").read_text() == "earlier build\n"
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["ref"]


# VA NODE
@pytest.mark.parametrize("m2_width, extracted", [(18.74, 32.6e-15), (15.82, 26.5e-15), (115.32, 100.4e-15)])
def test_va_parasitic_lies_just_over_each_extracted_block(m2_width, extracted):
    # AC runs of the extracted reference, second and env_cs100_a1p0_2p0 blocks at tt
    assert extracted <= sizing.va_parasitic(m2_width) <= extracted + 6e-15
