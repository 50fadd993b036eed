import hashlib
import json
import shutil
import subprocess
import sys

import pytest

from islotune import cli, datasheet, ports
from islotune.datasheet import DatasheetError, Row, Value

CASES = datasheet.ROOT / "tests" / "cases" / "datasheet"
CHIP = datasheet.ROOT / "chips" / "ref.toml"
COMMIT = "abc1234"
OLD = "the last good datasheet\n"

GAIN = Row("gain_error", "static.gain_error_pct", "%", -5.0, 5.0)
SETTLING = Row("settling", "settle.settle_ns", "ns", None, 250.0)
SWING = Row("swing", "static.swing_mv", "mV", 100.0, None)


@pytest.fixture
def case(tmp_path):
    """A copy of the fixture run and build, and an old datasheet that a failed write must leave alone."""
    shutil.copytree(CASES, tmp_path / "case")
    out = tmp_path / "doc" / "datasheet_ref.md"
    out.parent.mkdir()
    out.write_text(OLD)
    return tmp_path / "case", out


def generate(folder, out, with_plot=False):
    return datasheet.write(CHIP, run=folder / "run", build=folder / "built", commit=COMMIT, out=out,
                           config=folder / "dacea.toml", pending=folder / "pending",
                           crossings_path=folder / "crossings.csv", with_plot=with_plot)


def values_of(*numbers):
    return [Value("row", "tt", number, "", "layout", line) for line, number in enumerate(numbers, 2)]


def assert_untouched(out):
    assert out.read_text() == OLD
    assert sorted(path.name for path in out.parent.iterdir()) == [out.name]


# REFUSALS
def test_missing_values_file_fails_and_keeps_the_old_datasheet(case):
    folder, out = case
    (folder / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match=r"values\.csv: missing"):
        generate(folder, out)
    assert_untouched(out)


@pytest.mark.parametrize("path, message", [
    ("run/report.json", r"run/report\.json: missing"),
    ("built/sizing.json", r"built/sizing\.json: missing"),
    ("built/parasitics/parasitics.log", r"parasitics\.log: missing"),
    ("crossings.csv", r"crossings\.csv: missing"),
    ("pending", r"pending: missing"),
    ("run/spec/static/tt/static.txt", r"tt/static\.txt: missing"),
], ids=["report", "sizing", "parasitics", "crossings", "pending", "static"])
def test_missing_input_is_named(case, path, message):
    folder, out = case
    (folder / path).unlink()
    with pytest.raises(DatasheetError, match=message):
        generate(folder, out)
    assert_untouched(out)


def test_sizing_of_another_chip_is_refused(case):
    folder, out = case
    path = folder / "built" / "sizing.json"
    path.write_text(path.read_text().replace('"cs": 100.0', '"cs": 47.0'))
    with pytest.raises(DatasheetError, match=r"sizing\.json: chip cs 47\.0 differs from the chip file's 100\.0"):
        generate(folder, out)
    assert_untouched(out)


@pytest.mark.parametrize("line, message", [
    ("gain_error,tt,-1.9,%", r"values\.csv:17: 4 fields, expected 5"),
    ("gain_error,tt,minus two,%,layout", r"values\.csv:17: value 'minus two' of row gain_error is not a number"),
    ("gain_error,ss_hot vdd,-1.9,%,layout", r"values\.csv:17: cannot read where 'ss_hot vdd'"),
    ("gain_error,tt,-1.9,mV,layout", r"values\.csv:17: unit 'mV' of row gain_error"),
], ids=["fields", "number", "where", "unit"])
def test_garbled_line_fails_with_its_line(case, line, message):
    folder, out = case
    with (folder / "run" / "spec" / "values.csv").open("a") as stream:
        stream.write(line + "\n")
    with pytest.raises(DatasheetError, match=message):
        generate(folder, out)
    assert_untouched(out)


def test_unknown_row_fails(case):
    folder, out = case
    with (folder / "run" / "spec" / "values.csv").open("a") as stream:
        stream.write("ripple,tt,1.0,mV,layout\n")
    with pytest.raises(DatasheetError, match=r"values\.csv:17: row 'ripple' is in neither .*case/limits\.toml "
                                             r"nor .*dacea\.toml"):
        generate(folder, out)
    assert_untouched(out)


def test_corner_named_by_no_configuration_fails(case):
    folder, out = case
    with (folder / "run" / "spec" / "values.csv").open("a") as stream:
        stream.write("gain_error,ff_warm,-1.9,%,layout\n")
    with pytest.raises(DatasheetError, match=r"values\.csv:17: corner 'ff_warm' of row gain_error is named by no"):
        generate(folder, out)
    assert_untouched(out)


@pytest.mark.parametrize("remove, message", [
    (("figures",), r"report\.json: no figures section"),
    (("inputs",), r"report\.json: no inputs section"),
    (("checks", "spec"), r"report\.json: no checks\.spec section"),
    (("checks", "spec", "items"), r"report\.json: no checks\.spec\.items section"),
], ids=["figures", "inputs", "spec", "items"])
def test_missing_report_section_fails(case, remove, message):
    folder, out = case
    path = folder / "run" / "report.json"
    report = json.loads(path.read_text())
    section = report
    for key in remove[:-1]:
        section = section[key]
    del section[remove[-1]]
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match=message):
        generate(folder, out, with_plot=True)
    assert_untouched(out)


def test_partial_run_is_refused(case):
    folder, out = case
    path = folder / "run" / "report.json"
    report = json.loads(path.read_text())
    report.update(verdict="PARTIAL", not_run=["spec", "faults"])
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match=r"verdict PARTIAL, the run left out spec, faults"):
        generate(folder, out)
    assert_untouched(out)


def test_command_line_prints_one_line_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "datasheet_ref.md"
    out.write_text(OLD)
    code = cli.main(["datasheet", "chips/ref.toml", "--run", str(tmp_path / "no_run"), "--commit", COMMIT,
                     "--out", str(out)])
    error = capsys.readouterr().err
    assert code == 5
    assert error.count("\n") == 1 and "no_run: no run folder" in error
    assert out.read_text() == OLD


# WORST CORNER AND MARGIN
@pytest.mark.parametrize("row, numbers, expected", [
    (SETTLING, (70.4, 106.3), 106.3),
    (SETTLING, (106.3, 70.4), 106.3),
    (GAIN, (-2.11, 1.98), -2.11),
    (GAIN, (1.98, -2.11), -2.11),
    (GAIN, (2.4, -1.3), 2.4),
    (SWING, (120.0, 131.0), 120.0),
    (SWING, (131.0, 120.0), 120.0),
], ids=["max", "max_reversed", "two_sided_low", "two_sided_low_reversed", "two_sided_high", "min", "min_reversed"])
def test_worst_corner_is_the_one_of_least_margin(row, numbers, expected):
    assert datasheet.worst(row, values_of(*numbers)).value == expected


@pytest.mark.parametrize("row, value, holds, margin", [
    (SETTLING, 250.01, False, -0.01),
    (SETTLING, 249.99, True, 0.01),
    (GAIN, -5.001, False, -0.001),
    (GAIN, -4.999, True, 0.001),
    (GAIN, 5.001, False, -0.001),
    (SWING, 99.9, False, -0.1),
    (SWING, 100.1, True, 0.1),
])
def test_value_just_past_a_limit_fails_and_just_inside_passes(row, value, holds, margin):
    assert datasheet.inside(row, value) is holds
    assert row.margin(value) == pytest.approx(margin)


def test_corner_table_marks_the_value_past_its_limit(case):
    folder, out = case
    generate(folder, out)
    lines = out.read_text().splitlines()
    past = next(line for line in lines if line.startswith("| nonlinearity | ss_hot |"))
    within = next(line for line in lines if line.startswith("| nonlinearity | tt |"))
    assert "| 1.0004 | % FS |" in past and "| -0.0004 |" in past and "worst, outside the limit" in past
    assert "| 0.9996 | % FS |" in within and "| +0.0004 |" in within and "outside" not in within and "worst" not in within
    summary = next(line for line in lines if line.startswith("| nonlinearity | at most 1 % FS |"))
    assert "failed, pending: the bow of the follower" in summary
    assert "Rows not met in this run: nonlinearity (pending)." in lines


# TRANSFER
def test_transfer_reads_static_file_against_equation_1():
    curve = datasheet.transfer(CASES / "run" / "spec" / "static" / "tt" / "static.txt")
    # V_IN (1 - C_S / (C_S + C)) at 3.3 V, 100 pF and 2 pF
    assert curve["c"][1] == pytest.approx(2e-12)
    assert curve["expected"][1] == pytest.approx(3.3 * 2.0 / 102.0, rel=1e-12)
    assert curve["out"][1] == pytest.approx(0.0649)
    assert curve["divider"][1] == pytest.approx(0.0661)


def test_garbled_static_file_names_its_line(tmp_path):
    path = tmp_path / "static.txt"
    path.write_text("vin 3.3\ncs 1e-10\ncount 3\npoint 1e-12 x 0.034\n")
    with pytest.raises(DatasheetError, match=r"static\.txt:4: 'x' is not a number"):
        datasheet.transfer(path)


# GENERATED MARKDOWN
def test_markdown_of_a_fixture_run(case):
    folder, out = case
    written = generate(folder, out)
    text = out.read_text()
    assert written == [out]
    assert out.stat().st_mode & 0o777 == 0o644
    assert text.startswith("# Datasheet of dacea_ref\n\nGenerated by ")
    assert "Do not edit." in text.split("\n\n")[1]
    assert ports.markdown() in text
    digest = hashlib.sha256((folder / "run" / "report.json").read_bytes()).hexdigest()
    assert f"on commit {COMMIT} by the sign-off run in run (" in text
    assert f"report.json of sha256 {digest})" in text
    assert str(folder.parent) not in text
    assert datasheet.RESTART in text.split("## Ports")[0]
    assert ("The followers are sized for the chip file's load of 1 pF, which the block draws as CLP and CLN, and the "
            "settling figures hold with no further load on VOUTP and VOUTN.") in text.split("## Ports")[0]
    assert datasheet.SUPPLY_ORDER in text.split("## Ports")[1].split("## Devices")[0]
    assert "The run is not signed off (verdict OPEN), because the spec check ended with fail on nonlinearity." in text

    corners = text.split("### Every corner")[1].split("###")[0]
    for row, where in [("gain_error", "tt"), ("gain_error", "ss_hot"), ("nonlinearity", "tt"),
                       ("nonlinearity", "ss_hot"), ("settling", "tt"), ("settling", "ss_hot"),
                       ("recharge", "tt"), ("recharge", "ss_hot"), ("settling_low_supply", "ss_hot at vdd=4.5")]:
        assert corners.count(f"| {row} | {where} |") == 1, (row, where)
    assert corners.count("\n| ") == 1 + 9
    assert corners.count("| worst") == 5

    mismatch = text.split("### Mismatch")[1].split("\n\n")[2]
    assert "| pedestal_mismatch | tt | every sample | 3 |" in mismatch
    assert "| offset | tt | 3sigma | 3 | mean -1.575, 3 sigma 6.575" in mismatch
    assert "met (stretch)" in mismatch
    assert "| area | at most 15000 um2 | 10970 um2 |" in text

    assert "| C_P at VB, hold state | 18.22 fF |" in text
    assert "0.601 mV" in text
    assert "The block holds every row from VBUF = 4.4 V, which ss_cold_plow sets." in text
    assert "on commit 032630d" in text
    assert "The sweep on commit 032630d read the pedestal at actuator_max alone" in text
    assert "| settling | 3.9 V or less | not run |" in text
    assert "| plan:bench:pedestal_range | the pedestal bench reads the hold at actuator_max only |" in text
    assert "| plan:fault:gb_leak | a leak on the follower gate alone |" in text
    assert "plan:view:datasheet" not in text
    assert "matplotlib is not installed" in text


def test_sweep_of_a_later_commit_claims_no_old_pedestal(case):
    folder, out = case
    path = folder / "crossings.csv"
    path.write_text(path.read_text().replace(" on 032630d", " on 7f4d6e8"))
    generate(folder, out)
    text = out.read_text()
    assert "on commit 7f4d6e8" in text and "actuator_max alone" not in text


def test_plot_is_written_and_linked(case):
    pytest.importorskip("matplotlib")
    folder, out = case
    written = generate(folder, out, with_plot=True)
    picture = out.with_name("datasheet_ref_transfer.png")
    assert written == [out, picture]
    assert picture.read_bytes().startswith(b"\x89PNG")
    assert "](datasheet_ref_transfer.png)" in out.read_text()
    assert sorted(path.name for path in out.parent.iterdir()) == [out.name, picture.name]


def test_plot_left_out_without_matplotlib(case, monkeypatch):
    folder, out = case
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    written = generate(folder, out, with_plot=True)
    assert written == [out]
    assert "left out, because matplotlib is not installed" in out.read_text()


def test_build_that_differs_from_the_run_is_said_so(case):
    folder, out = case
    generate(folder, out)
    assert "that the run read are the same in the build" in out.read_text()
    (folder / "built" / "dacea_ref.spice").write_text("* another netlist\n")
    generate(folder, out)
    assert "dacea_ref.spice differ from the files that the run read" in out.read_text()


# PATHS
def test_place_of_a_path_in_the_checkout():
    assert datasheet.place(datasheet.ROOT / "build" / "signoff" / "dacea-ref") == "build/signoff/dacea-ref"
    assert datasheet.place(datasheet.ROOT / "chips" / "ref.toml") == "chips/ref.toml"


@pytest.mark.parametrize("parts, shown", [
    (("clone", "build", "signoff", "dacea-ref"), "build/signoff/dacea-ref"),
    (("clone", "build", "x", "build", "ref"), "build/ref"),
    (("elsewhere", "runA"), "runA"),
], ids=["clone", "last_build", "no_build"])
def test_place_of_a_path_outside_names_no_machine_path(tmp_path, parts, shown):
    assert datasheet.place(tmp_path.joinpath(*parts)) == shown


def test_command_line_prints_no_machine_path(case, tmp_path, capsys):
    folder, out = case
    clone = tmp_path / "clone" / "build"
    shutil.copytree(folder / "run", clone / "signoff" / "dacea-ref")
    shutil.copytree(folder / "built", clone / "ref")
    out.unlink()
    code = cli.main(["datasheet", str(CHIP), "--run", str(clone / "signoff" / "dacea-ref"), "--build",
                     str(clone / "ref"), "--commit", COMMIT, "--out", str(out)])
    capsys.readouterr()
    assert code == 0
    text = out.read_text()
    assert ("`python3 -m islotune datasheet chips/ref.toml --run build/signoff/dacea-ref --build build/ref "
            f"--commit {COMMIT} --out datasheet_ref.md`") in text
    assert str(tmp_path) not in text


# COMMIT
def test_head_commit_refuses_a_changed_tree_but_not_the_datasheets(tmp_path):
    def git(*arguments):
        subprocess.run(["git", "-c", "user.name=ci", "-c", "user.email=ci@localhost", *arguments], cwd=tmp_path,
                       check=True, capture_output=True)

    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet_ref.md").write_text("old\n")
    (tmp_path / "chip.toml").write_text("name = 'ref'\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "fixture")
    (tmp_path / "doc" / "datasheet_ref.md").write_text("new\n")
    assert len(datasheet.head_commit(tmp_path)) >= 7
    (tmp_path / "chip.toml").write_text("name = 'cs47'\n")
    with pytest.raises(DatasheetError, match=r"differs from HEAD \(chip\.toml\)"):
        datasheet.head_commit(tmp_path)
