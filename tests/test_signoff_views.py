import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from islotune import crossings, datasheet
from islotune.crossings import CrossingsError
from islotune.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
STUB = "echo signoff-stub"
VIEWS = ("committed", "built")


def make(folder, *arguments):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), *arguments],
                          capture_output=True, text=True)


@pytest.fixture
def project(tmp_path):
    """The Makefile with one chip file and an empty views/, where the build and signoff are stubs."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "chips").mkdir()
    (tmp_path / "chips" / "mine.toml").write_text('name = "mine"\n')
    (tmp_path / "views").mkdir()
    return tmp_path


def signoff_line(result):
    assert result.returncode == 0, result.stdout + result.stderr
    runs = [line for line in result.stdout.splitlines() if line.startswith("signoff-stub ")]
    assert len(runs) == 1, result.stdout
    return runs[0]


# PICK OF THE VIEWS
def test_chip_without_views_takes_its_own_build(project):
    result = make(project, "signoff", "CHIP=mine", "PYTHON=true", f"SIGNOFF={STUB}")
    assert signoff_line(result) == "signoff-stub run signoff/dacea.toml -D variant=mine -D views=built"
    assert "signoff: views=built for mine, which has no view in views/" in result.stdout


@pytest.mark.parametrize("present", [("lef",), ("spice",), ("sym",), ("lef", "spice", "sym")])
def test_chip_with_a_committed_view_is_held_to_them(project, present):
    for kind in present:
        (project / "views" / f"dacea_mine.{kind}").write_text("")
    result = make(project, "signoff", "CHIP=mine", "PYTHON=true", f"SIGNOFF={STUB}")
    assert signoff_line(result) == "signoff-stub run signoff/dacea.toml -D variant=mine -D views=committed"
    found = " ".join(f"dacea_mine.{kind}" for kind in present)
    assert f"signoff: views=committed for mine, whose views in views/ ({found})" in result.stdout


def test_views_of_a_longer_name_are_not_the_chip_s(project):
    (project / "views" / "dacea_mine_2.lef").write_text("")
    (project / "views" / "dacea_min.lef").write_text("")
    result = make(project, "signoff", "CHIP=mine", "PYTHON=true", f"SIGNOFF={STUB}")
    assert signoff_line(result).endswith("-D views=built")


@pytest.mark.parametrize("name, views", [("ref", "committed"), ("cs47", "committed"),
                                         ("ref_vin3p0", "committed"), ("ref_load2p0", "committed"),
                                         ("env_cs068_a1p0_3p0", "built")])
def test_committed_chips_keep_their_views_and_a_new_one_takes_its_build(name, views):
    result = make(ROOT, "signoff", f"CHIP={name}", "PYTHON=true", f"SIGNOFF={STUB}")
    assert signoff_line(result).endswith(f"-D variant={name} -D views={views}")


def test_check_picks_the_views_of_each_chip(project):
    (project / "chips" / "other.toml").write_text('name = "other"\n')
    (project / "views" / "dacea_other.lef").write_text("")
    (project / "signoff").mkdir()
    (project / "signoff" / "pending").write_text("")
    result = make(project, "check", "CHIPS=mine other", "PYTHON=true", f"SIGNOFF={STUB}")
    runs = [line for line in result.stdout.splitlines() if line.startswith("signoff-stub ")]
    assert runs == ["signoff-stub run signoff/dacea.toml -D variant=mine -D views=built",
                    "signoff-stub run signoff/dacea.toml -D variant=other -D views=committed"]


def test_failed_signoff_fails_make(project):
    result = make(project, "signoff", "CHIP=mine", "PYTHON=true", "SIGNOFF=false")
    assert result.returncode != 0


@pytest.mark.parametrize("dry", [False, True], ids=["run", "dry_run"])
@pytest.mark.parametrize("name", ["nokit", ""])
def test_chip_name_without_a_chip_file_fails_with_one_line(project, dry, name):
    result = make(project, *(["-n"] if dry else []), "signoff", f"CHIP={name}", "PYTHON=true", f"SIGNOFF={STUB}")
    assert result.returncode != 0
    lines = (result.stdout + result.stderr).splitlines()
    assert len(lines) == 1, lines
    assert f"chips/{name}.toml: no chip file of that name" in lines[0]


# BOTH CONFIGURATIONS
def resolved(views):
    """dacea.toml with its included files for one value of views, and each included file apart."""
    own = tomllib.loads((SIGNOFF / "dacea.toml").read_text())
    variables = {**own["vars"], "views": views}
    parts = {}
    for path in own["include"]:
        for key, value in variables.items():
            path = path.replace(f"${key}", value)
        parts[path] = tomllib.loads((ROOT / path).read_text())
    return own, parts


def test_include_names_the_locked_limits_and_the_views_of_each_value():
    for views in VIEWS:
        own, parts = resolved(views)
        assert own["vars"]["views"] == "committed"
        assert list(parts) == ["signoff/dacea.limits.toml", f"signoff/views_{views}.toml"]


def test_both_configurations_hold_the_same_benches_faults_and_rows():
    (own, committed), (_, built) = resolved("committed"), resolved("built")
    assert committed["signoff/dacea.limits.toml"] == built["signoff/dacea.limits.toml"]
    assert own["bench"] and own["fault"] and own["spec"]
    assert "lef" not in own["library"] and "rebuilt" not in own
    for views, parts in (("committed", committed), ("built", built)):
        part = parts[f"signoff/views_{views}.toml"]
        assert set(part) <= {"library", "rebuilt"}, views
        assert set(part["library"]) == {"lef"}, views

    assert committed["signoff/views_committed.toml"]["library"]["lef"] == ["views/{cell}.lef"]
    assert built["signoff/views_built.toml"]["library"]["lef"] == ["build/$variant/{cell}.lef"]
    assert "rebuilt" not in built["signoff/views_built.toml"]
    assert committed["signoff/views_committed.toml"]["rebuilt"] == [
        {"committed": f"views/dacea_$variant.{kind}", "built": f"build/$variant/dacea_$variant.{kind}"}
        for kind in ("spice", "sym", "lef")]


def validate(folder, views):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    (folder / "signoff").mkdir(exist_ok=True)
    for path in SIGNOFF.glob("*.toml"):
        shutil.copy(path, folder / "signoff" / path.name)
    config = folder / "signoff" / "dacea.toml"
    config.write_text(config.read_text().replace('views = "committed"', f'views = "{views}"', 1))
    return subprocess.run(["signoff", "validate", "signoff/dacea.toml"], cwd=folder, capture_output=True,
                          text=True, timeout=60)


@pytest.mark.parametrize("views", VIEWS)
def test_signoff_reads_both_configurations(tmp_path, views):
    result = validate(tmp_path, views)
    assert result.returncode == 0, result.stdout + result.stderr


def test_views_value_without_a_file_is_refused(tmp_path):
    result = validate(tmp_path, "nokit")
    assert result.returncode != 0
    assert "signoff/views_nokit.toml" in result.stdout + result.stderr


# LOCKED LIMITS AMONG THE INCLUDES
@pytest.mark.parametrize("included, expected", [
    ("signoff/dacea.limits.toml", "dacea.limits.toml"),
    (["signoff/dacea.limits.toml", "signoff/views_built.toml"], "dacea.limits.toml"),
    (["signoff/views_built.toml", "signoff/dacea.limits.toml"], "dacea.limits.toml"),
    ("signoff/limits.toml", "limits.toml"),
])
def test_locked_limits_is_the_one_limits_file(included, expected):
    assert crossings.locked_limits(included) == expected


@pytest.mark.parametrize("included", [
    ["signoff/views_built.toml"], [], ["signoff/dacea.limits.toml", "signoff/dacea_ls.limits.toml"],
    3, ["signoff/dacea.limits.toml", 3], {"path": "signoff/dacea.limits.toml"}])
def test_include_without_exactly_one_limits_file_fails(included):
    with pytest.raises(ValueError):
        crossings.locked_limits(included)


def test_readers_take_the_limits_out_of_a_list(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n')
    (tmp_path / "dacea.toml").write_text('include = ["signoff/views_built.toml", "signoff/limits.toml"]\n'
                                         '[[corner]]\nname = "tt_plow"\n')
    assert crossings.corners(tmp_path / "dacea.toml") == ("tt", "tt_plow")
    assert datasheet.configuration("ref", tmp_path / "dacea.toml").corners == ("tt", "tt_plow")


def test_readers_refuse_a_list_without_limits(tmp_path):
    (tmp_path / "dacea.toml").write_text('include = ["signoff/views_built.toml"]\n')
    with pytest.raises(CrossingsError, match="0 limits files"):
        crossings.corners(tmp_path / "dacea.toml")
    with pytest.raises(DatasheetError, match="0 limits files"):
        datasheet.configuration("ref", tmp_path / "dacea.toml")


def test_readers_of_the_signoff_configuration():
    assert crossings.corners()[:5] == ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
    assert datasheet.configuration("ref").locked == SIGNOFF / "dacea.limits.toml"


# FLAT C_P READING OF THE UNFAULTED BUILD
@pytest.mark.parametrize("target", ["signoff", "check"])
def test_the_build_is_held_to_a_flat_c_p_reading_before_signoff_runs(project, target):
    chips = ["CHIP=mine"] if target == "signoff" else ["CHIPS=mine"]
    result = make(project, target, *chips, "PYTHON=echo python-stub", f"SIGNOFF={STUB}")
    lines = [line for line in result.stdout.splitlines() if line.startswith(("python-stub", "signoff-stub run"))]
    flat = lines.index("python-stub -m islotune.parasitics chips/mine.toml --flat")
    assert flat < lines.index("signoff-stub run signoff/dacea.toml -D variant=mine -D views=built")
