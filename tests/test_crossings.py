import math
import tomllib

import pytest

from islotune import crossings
from islotune.crossings import CrossingsError, Row

GAIN = Row("gain_error", "static", "%", -5.0, 5.0, 0, False)
NONLINEARITY = Row("nonlinearity", "static", "% FS", None, 1.0, 0, False)
RECHARGE = Row("recharge", "recharge", "mV", None, 1.0, 0, True)
OFFSET = Row("offset", "offset", "mV", -10.0, 10.0, 40, True)
PEDESTAL = Row("pedestal_mismatch", "pedestal", "mV", None, 5.0, 40, False)
KNOWN = {row.name: row for row in (GAIN, NONLINEARITY, PEDESTAL, OFFSET)}

# ROWS
LIMITS = """
[[spec]]
name = "gain_error"
figure = "static.gain_error_pct"
min = -5.0
max = 5.0
unit = "%"

[[spec]]
name = "settling_cold"
figure = "settle.settle_ns"
max = 400.0
unit = "ns"
corners = ["ss_cold"]

[[spec]]
name = "droop_low"
figure = "droop.droop_mv"
max = 3.0
unit = "mV"
at = { vdd = [4.5] }

[[spec]]
name = "pedestal_mismatch"
figure = "pedestal.pedestal_mv"
max = 5.0
unit = "mV"
samples = 40

[[spec]]
name = "area"
figure = "dacea_ref.area_um2"
max = 15000.0
unit = "um2"
"""

OWN = """
include = "signoff/limits.toml"

[[spec]]
name = "recharge"
figure = "recharge.recharge_mv"
max = 1.0
unit = "mV"
stretch = true
"""


def configured(folder, limits=LIMITS, own=OWN):
    (folder / "limits.toml").write_text(limits)
    (folder / "config.toml").write_text(own)
    return folder / "config.toml"


def test_rows_keep_the_bench_rows_of_both_files(tmp_path):
    found = crossings.rows(configured(tmp_path))
    assert list(found) == ["gain_error", "pedestal_mismatch", "recharge"]
    assert found["gain_error"] == GAIN
    assert found["pedestal_mismatch"] == PEDESTAL
    assert found["recharge"] == RECHARGE


def test_row_without_a_limit_fails(tmp_path):
    limits = LIMITS + '\n[[spec]]\nname = "droop"\nfigure = "droop.droop_mv"\nunit = "mV"\n'
    with pytest.raises(CrossingsError, match="droop"):
        crossings.rows(configured(tmp_path, limits=limits))


@pytest.mark.parametrize("reader", ["rows", "corners"])
@pytest.mark.parametrize("limits, own", [
    (LIMITS, "include = \"signoff/limits.toml\"\n[[spec]\n"),
    ("[[spec]]\nname = \n", OWN),
    (LIMITS, "[[spec]]\nname = \"recharge\"\nfigure = \"recharge.recharge_mv\"\nmax = 1.0\n"),
], ids=["own", "limits", "include"])
def test_unreadable_configuration_fails(tmp_path, limits, own, reader):
    with pytest.raises(CrossingsError):
        getattr(crossings, reader)(configured(tmp_path, limits, own))


@pytest.mark.parametrize("reader", ["rows", "corners"])
def test_missing_files_fail(tmp_path, reader):
    with pytest.raises(CrossingsError):
        getattr(crossings, reader)(tmp_path / "config.toml")

    (tmp_path / "config.toml").write_text(OWN)
    with pytest.raises(CrossingsError):
        getattr(crossings, reader)(tmp_path / "config.toml")


CORNER = '\n[[corner]]\nname = "{}"\nprocess = "tt"\nvdd = 5.0\ntemp = 27\n'


def test_corners_take_the_locked_ones_first_in_written_order(tmp_path):
    config = configured(tmp_path, LIMITS + CORNER.format("tt") + CORNER.format("ss_cold"),
                        OWN + CORNER.format("tt_plow"))
    assert crossings.corners(config) == ("tt", "ss_cold", "tt_plow")


def test_nameless_corner_fails(tmp_path):
    with pytest.raises(CrossingsError, match="corner without a name"):
        crossings.corners(configured(tmp_path, LIMITS + '\n[[corner]]\nprocess = "tt"\n'))


def test_rows_of_the_signoff_configuration():
    found = crossings.rows()
    assert list(found) == ["gain_error", "nonlinearity", "reset", "droop", "pedestal", "quiescent", "settling",
                           "pedestal_mismatch", "offset", "recharge"]
    assert (found["gain_error"].low, found["gain_error"].high) == (-5.0, 5.0)
    assert (found["offset"].samples, found["offset"].stretch) == (40, True)


# LIMITS AND MARGIN
@pytest.mark.parametrize("row, value, holds", [
    (NONLINEARITY, 1.0, True),
    (NONLINEARITY, 1.0001, False),
    (NONLINEARITY, -50.0, True),
    (GAIN, -5.0, True),
    (GAIN, -5.0001, False),
    (GAIN, 5.0, True),
    (GAIN, 5.0001, False),
    (GAIN, None, False),
    (GAIN, math.nan, False),
    (GAIN, math.inf, False),
])
def test_holds_and_margin_agree(row, value, holds):
    assert row.holds(value) is holds
    if value is not None:
        assert (row.margin(value) >= 0) is holds


def test_margin_is_the_distance_to_the_nearer_limit():
    assert GAIN.margin(4.0) == pytest.approx(1.0)
    assert GAIN.margin(-4.5) == pytest.approx(0.5)
    assert NONLINEARITY.margin(1.25) == pytest.approx(-0.25)
    assert GAIN.margin(math.nan) == -math.inf


def test_limit_text():
    assert GAIN.limit() == "-5 to 5"
    assert NONLINEARITY.limit() == "at most 1"
    assert Row("gain", "static", "", 0.5, None, 0, False).limit() == "at least 0.5"


# WORST VALUE
@pytest.mark.parametrize("row, values, expected", [
    (OFFSET, [-8.3, 4.9], -8.3),
    (OFFSET, [4.9, -8.3], -8.3),
    (NONLINEARITY, [0.2, 0.45], 0.45),
    (NONLINEARITY, [0.45, 0.2], 0.45),
    (GAIN, [5.2, -4.9], 5.2),
    (GAIN, [-4.9, 5.2], 5.2),
    (GAIN, [1.0, math.nan], math.nan),
])
def test_worst_takes_the_least_margin(row, values, expected):
    found = crossings.worst(row, values)
    assert found == expected or math.isnan(expected) and math.isnan(found)


def test_worst_of_nothing_is_none():
    assert crossings.worst(GAIN, []) is None


# VALUES OF SIGNOFF
VALUES = """row,where,value,unit,netlist
offset,"tt vdd=4.5, 3sigma of 40 samples",-8.3,mV,layout
offset,"tt vdd=4.5, 3sigma of 40 samples",4.9,mV,layout
pedestal_mismatch,tt vdd=4.5 sample 1,0.42,mV,layout
pedestal_mismatch,tt vdd=4.5 sample 2,0.47,mV,layout
gain_error,ss_cold vdd=4.5,-1.2,%,layout
gain_error,ss_cold vdd=5,-0.9,%,layout
gain_error,ss_cold_plow vdd=4.5,-1.4,%,layout
area,tt vdd=4.5,9000,um2,layout
"""


def test_values_group_by_row_corner_and_supply(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    assert crossings.read_values(tmp_path / "values.csv", KNOWN) == {
        ("offset", "tt", 4.5): [-8.3, 4.9],
        ("pedestal_mismatch", "tt", 4.5): [0.42, 0.47],
        ("gain_error", "ss_cold", 4.5): [-1.2],
        ("gain_error", "ss_cold", 5.0): [-0.9],
        ("gain_error", "ss_cold_plow", 4.5): [-1.4],
    }


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(CrossingsError):
        crossings.read_values(tmp_path / "values.csv", KNOWN)


def test_values_without_a_where_column_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,value,unit\ngain_error,-1.2,%\n")
    with pytest.raises(CrossingsError):
        crossings.read_values(tmp_path / "values.csv", KNOWN)


@pytest.mark.parametrize("line", [
    "gain_error,ss_cold,-1.2,%,layout",
    "gain_error,ss_cold vdd=abc,-1.2,%,layout",
    "gain_error,ss_cold vdd=4.5 sample,-1.2,%,layout",
    "gain_error,ss_cold vdd=4.5,abc,%,layout",
    "gain_error,ss_cold vdd=4.5,,%,layout",
    "area,ss_cold vdd=abc,9000,um2,layout",
    "gain_error,ss_cold vdd=4.5.0,-1.2,%,layout",
])
def test_garbled_value_line_fails(tmp_path, line):
    (tmp_path / "values.csv").write_text(VALUES + line + "\n")
    with pytest.raises(CrossingsError, match="line 10"):
        crossings.read_values(tmp_path / "values.csv", KNOWN)


# LEAST SUPPLY
@pytest.mark.parametrize("holds, least", [
    ({5.0: True, 4.5: True, 4.0: True}, 4.0),
    ({5.0: True, 4.5: False, 4.0: True}, 5.0),
    ({4.0: True, 4.5: False, 5.0: True}, 5.0),
    ({5.0: False, 4.5: True}, None),
    ({4.5: True, 5.0: False}, None),
    ({}, None),
])
def test_least_supply(holds, least):
    assert crossings.least_supply(holds) == least


# DATA FILE
def record(chip, row, corner, vdd, value, met, run, unit="%", low=-5.0, high=5.0):
    return {"chip": chip, "row": row, "corner": corner, "vdd": vdd, "value": value, "unit": unit,
            "min": low, "max": high, "met": met, "run": run}


CORNERS_RUN = "corners: `signoff sim signoff/dacea.toml static --corner tt,ss_cold` on 032630d"
SWEEP_RUN = "sweep: `signoff sim signoff/dacea.toml static --at vdd=4.2,4.3,4.4` on 032630d"
MISMATCH_RUN = "mismatch: `signoff sim signoff/dacea.toml pedestal --samples 40` on 032630d"


def test_save_and_load_agree(tmp_path):
    records = [record("ref", "gain_error", "ss_cold", 4.5, -1.25, True, CORNERS_RUN),
               record("ref", "gain_error", "ss_cold", 4.2, None, False, SWEEP_RUN),
               record("cs47", "pedestal_mismatch", "tt", 4.5, 0.47, True, MISMATCH_RUN, "mV", None, 5.0)]
    crossings.save(records, tmp_path / "crossings.csv")
    assert crossings.load(tmp_path / "crossings.csv") == records


def test_missing_data_file_is_empty(tmp_path):
    assert crossings.load(tmp_path / "crossings.csv") == []


@pytest.mark.parametrize("text", [
    "chip,row,corner,vdd,value,unit,min,max,met\nref,gain_error,tt,4.5,1.0,%,-5,5,yes\n",
    "chip,row,corner,vdd,value,unit,min,max,met,run\nref,gain_error,tt,4.5,1.0,%,-5,5,maybe,corners: x\n",
    "chip,row,corner,vdd,value,unit,min,max,met,run\nref,gain_error,tt,high,1.0,%,-5,5,yes,corners: x\n",
], ids=["header", "met", "vdd"])
def test_garbled_data_file_fails(tmp_path, text):
    (tmp_path / "crossings.csv").write_text(text)
    with pytest.raises(CrossingsError):
        crossings.load(tmp_path / "crossings.csv")


def test_merge_replaces_only_the_new_chip():
    old = [record("ref", "gain_error", "tt", 4.5, 1.0, True, CORNERS_RUN),
           record("cs47", "gain_error", "tt", 4.5, 2.0, True, CORNERS_RUN),
           record("cs47", "gain_error", "tt", 5.0, 2.1, True, CORNERS_RUN)]
    new = [record("cs47", "gain_error", "tt", 4.5, 3.0, True, CORNERS_RUN)]
    assert crossings.merge(old, new) == [old[0], new[0]]


# NOTE
STUDY = [
    record("cs47", "gain_error", "ss_cold", 4.5, 6.2, False, CORNERS_RUN),
    record("cs47", "gain_error", "ss_cold", 5.0, None, False, CORNERS_RUN),
    record("ref", "gain_error", "ss_cold", 4.5, -1.25, True, CORNERS_RUN),
    record("ref", "gain_error", "ss_cold", 5.0, -1.1, True, CORNERS_RUN),
    record("ref", "gain_error", "ss_cold", 4.4, -1.4, True, SWEEP_RUN),
    record("ref", "gain_error", "ss_cold", 4.3, -2.0, True, SWEEP_RUN),
    record("ref", "gain_error", "ss_cold", 4.2, -5.3, False, SWEEP_RUN),
    record("ref", "pedestal_mismatch", "tt", 4.5, 0.47, True, MISMATCH_RUN, "mV", None, 5.0),
]


@pytest.fixture
def text():
    return crossings.note(STUDY, KNOWN)


def test_note_says_it_is_generated(text):
    assert "Generated" in text.splitlines()[2]
    assert "islotune/crossings.py" in text


def test_note_puts_the_reference_chip_first(text):
    assert text.index("## Chip ref") < text.index("## Chip cs47")


def test_note_marks_missed_figures(text):
    cs47 = text[text.index("## Chip cs47"):]
    assert "| ss_cold | 4.5 | 6.2, missed | R1 |" in cs47
    assert "| ss_cold | 5 | no figure, missed | R1 |" in cs47
    assert "| ss_cold | 4.5 | -1.25 | R1 |" in text


def test_note_names_the_runs(text):
    reference = text[text.index("## Chip ref"):text.index("## Chip cs47")]
    assert f"- R1: {CORNERS_RUN}" in reference
    assert f"- R2: {SWEEP_RUN}" in reference
    assert f"- R3: {MISMATCH_RUN}" in reference
    assert "- pedestal_mismatch over 40 samples at tt, 4.5 V: 0.47 mV (at most 5), run R3" in reference


def test_note_gives_the_least_supply(text):
    reference = text[text.index("## Chip ref"):text.index("## Chip cs47")]
    assert "| gain_error | 4.3 V | not run |" in reference
    assert "| gain_error | misses at the highest supply run | not run |" in text[text.index("## Chip cs47"):]


# COMMAND LINE
@pytest.fixture
def sealed(monkeypatch, tmp_path):
    def refused(*arguments, **keywords):
        raise AssertionError("main went on to run the study")

    for name in ("study", "load", "save", "plot"):
        monkeypatch.setattr(crossings, name, refused)
    for name, file in (("DATA", "crossings.csv"), ("NOTE", "crossings.md"), ("PLOT", "crossings_vbuf.png")):
        monkeypatch.setattr(crossings, name, tmp_path / file)
    return tmp_path


@pytest.mark.parametrize("argv", [["nokit"], ["ref", "nokit"], ["ref", "--jobs", "0"]])
def test_main_refuses_before_any_run(sealed, argv, capsys):
    assert crossings.main(argv) == 1
    assert capsys.readouterr().err.startswith("crossings: ")
    assert list(sealed.iterdir()) == []


# LOW-SUPPLY ROWS
LOW_CORNERS = ["ss_cold", "ss_cold_plow", "ff_hot", "ff_hot_phigh"]


def test_low_supply_rows_keep_the_limits_of_their_rows():
    own = tomllib.loads((crossings.CONFIG).read_text())
    locked = tomllib.loads((crossings.CONFIG.parent / "dacea.limits.toml").read_text())
    corners = {corner["name"] for corner in own.get("corner", []) + locked["corner"]}
    every = {spec["name"]: spec for spec in locked["spec"] + own["spec"] if "at" not in spec}
    low = {spec["name"]: spec for spec in own["spec"] if spec.get("at") == {"vdd": 4.5}}
    assert {name: spec["corners"] for name, spec in low.items()} == {
        **{f"{name}_low_supply": LOW_CORNERS for name in
           ("gain_error", "nonlinearity", "reset", "droop", "pedestal", "quiescent", "settling")},
        "recharge_low_supply": LOW_CORNERS + ["ss_hot"]}
    for name, spec in low.items():
        twin = every[name.removesuffix("_low_supply")]
        keys = ("figure", "min", "max", "samples", "statistic", "stretch")
        assert {key: spec.get(key) for key in keys} == {key: twin.get(key) for key in keys}
        assert set(spec["corners"]) <= corners
        assert spec["reason"]


def test_every_row_of_one_run_has_its_low_supply_twin():
    known = {name for name, row in crossings.rows().items() if row.samples == 0}
    own = tomllib.loads(crossings.CONFIG.read_text())
    low = {spec["name"].removesuffix("_low_supply") for spec in own["spec"] if spec.get("at") == {"vdd": 4.5}}
    assert known == low


def test_crossing_corners_run_in_ci():
    own = tomllib.loads(crossings.CONFIG.read_text())
    assert [corner["name"] for corner in own["corner"]] == ["ss_cold_plow", "ff_hot_phigh", "tt_phigh", "tt_plow"]
    assert crossings.corners() == ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot",
                                   "ss_cold_plow", "ff_hot_phigh", "tt_phigh", "tt_plow")
    assert crossings.plan()["corners"][1] == crossings.corners()
    assert not (crossings.CONFIG.parent / "crossings.toml").exists()


# SIGNOFF RUNS
def test_run_passes_on_each_line_and_takes_a_missed_row_as_a_finding(capsys):
    crossings._run(["sh", "-c", "echo first; echo second; exit 1"], "probe")
    printed = capsys.readouterr().out
    assert "] first" in printed and "] second" in printed


@pytest.mark.parametrize("command", [["sh", "-c", "echo broken; exit 2"], ["/nonexistent/signoff"]])
def test_run_fails_where_signoff_failed_or_is_missing(command):
    with pytest.raises(CrossingsError):
        crossings._run(command, "probe")


# NOTE ONLY
AT_MAX = "The pedestal figures of the runs on commit 032630d were read at actuator_max alone"


def test_note_says_where_the_old_pedestal_was_read(text):
    reference = text[text.index("## Chip ref"):text.index("## Chip cs47")]
    assert reference.count(AT_MAX) == 1
    assert AT_MAX not in text[text.index("## Chip cs47"):]


@pytest.mark.parametrize("run", [
    "mismatch: `signoff sim signoff/dacea.toml pedestal --samples 40` on 7f4d6e8",
    "mismatch: `signoff sim signoff/dacea.toml pedestal --samples 40` on 032630d5",
    "mismatch: `signoff sim signoff/dacea.toml pedestal --samples 40`",
], ids=["later_commit", "longer_hash", "no_commit"])
def test_note_claims_no_old_pedestal_for_another_run(run):
    records = [record("ref", "pedestal_mismatch", "tt", 4.5, 0.47, True, run, "mV", None, 5.0),
               record("ref", "gain_error", "ss_cold", 4.5, -1.25, True, CORNERS_RUN)]
    assert "actuator_max alone" not in crossings.note(records, KNOWN)


def test_note_only_fails_without_data_and_a_bare_command_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "DATA", tmp_path / "crossings.csv")
    monkeypatch.setattr(crossings, "NOTE", tmp_path / "crossings.md")
    monkeypatch.setattr(crossings, "PLOT", tmp_path / "crossings.png")
    assert crossings.main(["--note"]) == 1
    assert crossings.main([]) == 1
    assert not (tmp_path / "crossings.md").exists()


def test_note_gives_the_block_the_greatest_least_vbuf_of_its_rows():
    records = []
    for name, holds in (("gain_error", {5.0: True, 4.5: True, 4.4: True, 4.3: False}),
                        ("droop", {5.0: True, 4.5: True, 4.4: True, 4.3: True})):
        for vdd, met in holds.items():
            records.append({"chip": "ref", "row": name, "corner": "ss_cold", "vdd": vdd, "value": 1.0, "unit": "",
                            "min": None, "max": 2.0, "met": met, "run": "sweep: x"})
    known = {"gain_error": GAIN, "droop": Row("droop", "droop", "mV", None, 2.0, 0, False)}
    text = crossings.note(records, known)
    assert "| gain_error | 4.4 V | not run |" in text
    assert "| droop | 4.3 V | not run |" in text
    assert "| every row | 4.4 V | not run |" in text
