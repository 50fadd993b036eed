import re
import shutil
import tomllib
from pathlib import Path

import pytest

from islotune import chip as chipfile
from islotune import devices, envelope, sizing

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_TWIN = envelope.GRID / "env_cs100_a0p5_4p0.toml"


@pytest.fixture(scope="module")
def tables():
    return devices.load()


@pytest.fixture(scope="module")
def outcomes(envelope_outcomes):
    return envelope_outcomes


def _sizes(steps):
    reset, recharge, hold, follower = steps["reset"], steps["recharge"], steps["hold"], steps["follower"]
    return {"m2": (reset["m2"]["w"], reset["m2"]["l"]), "m3": (reset["m3"]["w"], reset["m3"]["l"]),
            "m1": (recharge["w"], recharge["l"]), "ratio": reset["ratio"], "c_hold": hold["c_hold"],
            "follower": (follower["w"], follower["current"])}


def test_grid_spans_the_envelope():
    paths = sorted(envelope.GRID.iterdir())
    assert len(paths) >= 24
    grid = [tomllib.loads(path.read_text()) for path in paths]
    assert [data["name"] for data in grid] == [path.stem for path in paths]

    def span(key):
        return min(data[key] for data in grid), max(data[key] for data in grid)

    assert span("cs")[0] <= 22.0 and span("cs")[1] >= 220.0
    assert span("actuator_min")[0] <= 0.5 and span("actuator_max")[1] >= 4.0
    assert span("pulse")[0] <= 100.0 and span("pulse")[1] >= 1000.0
    assert span("rate")[0] <= 10.0 and span("rate")[1] >= 200.0


@pytest.mark.parametrize("committed", ["ref", "cs47"])
def test_grid_chip_of_a_committed_chip_sizes_alike(committed, outcomes, tables):
    chip = chipfile.load(ROOT / "chips" / f"{committed}.toml", tables)
    values = {key: getattr(chip, key) for key in chipfile.UNITS}
    twins = [outcome for outcome in outcomes if outcome.values == values]
    assert twins, f"no grid chip has the values of chips/{committed}.toml"
    expected = _sizes(sizing.size(chip, tables))
    for twin in twins:
        assert twin.label == "sized", f"{twin.name}: {twin.error}"
        assert _sizes(twin.steps) == expected, twin.name


def test_every_chip_is_sized_or_refused_with_a_key_or_a_step(outcomes):
    for outcome in outcomes:
        if outcome.steps is not None:
            assert outcome.error is None and outcome.label == "sized", outcome.name
        elif isinstance(outcome.error, chipfile.ChipError):
            assert outcome.error.key in chipfile.UNITS or outcome.error.key in ("name", "file"), outcome.name
            assert outcome.label == "chip file", outcome.name
        elif isinstance(outcome.error, sizing.SizingError):
            assert outcome.error.step in [number for number, _, _ in sizing.STEPS], outcome.name
            assert outcome.label == f"step {outcome.error.step}", outcome.name
        else:
            pytest.fail(f"{outcome.name}: neither sized nor refused ({outcome.error!r})")


def test_committed_note_is_what_the_generator_writes(tables):
    assert envelope.note(envelope.GRID, tables) == envelope.NOTE.read_text(encoding="utf-8"), \
        "doc/envelope.md is stale; run make envelope"


def test_missing_or_empty_grid_folder_raises(tmp_path, tables):
    with pytest.raises(envelope.GridError):
        envelope.note(tmp_path, tables)
    with pytest.raises(envelope.GridError):
        envelope.note(tmp_path / "absent", tables)


def test_garbled_chip_file_is_refused_under_file(tmp_path, tables):
    shutil.copy(REFERENCE_TWIN, tmp_path)
    (tmp_path / "env_garbled.toml").write_text('name = "env_garbled"\ncs = 100.0 pF\n')
    (tmp_path / "env_piped.toml").write_text(REFERENCE_TWIN.read_text().replace('"env_cs100_a0p5_4p0"', '"env|piped"'))
    outcomes = envelope.survey(tmp_path, tables)
    refused = {outcome.name: outcome.error.key for outcome in outcomes if outcome.label == "chip file"}
    assert refused == {"env_garbled": "file", "env_piped": "name"}
    assert [outcome.name for outcome in outcomes if outcome.label == "sized"] == ["env_cs100_a0p5_4p0"]

    # every row of the chip table keeps its 14 cells, with the '|' of a message escaped
    text = envelope.render(outcomes, tmp_path)
    rows = [line for line in text.splitlines() if line.startswith("| env_")]
    assert len(rows) == 3
    for row in rows:
        assert len(re.split(r"(?<!\\)\|", row)) == 16, row
    assert "env\\|piped" in text


def test_other_exception_stops_the_generator(tmp_path, tables, monkeypatch):
    shutil.copy(REFERENCE_TWIN, tmp_path)

    def broken(chip, tables=None):
        raise RuntimeError("sizing broke")

    monkeypatch.setattr(sizing, "size", broken)
    with pytest.raises(RuntimeError, match="sizing broke"):
        envelope.note(tmp_path, tables)


def _hand_outcome(folder, c_hold):
    """A sized outcome whose steps hold round figures, so that every cell of its row is known by hand."""
    values = {"vin": 3.3, "cs": 100.0, "actuator_min": 0.5, "actuator_max": 4.0, "pulse": 250.0, "rate": 50.0,
              "vbuf": 5.0, "load": 1.0}
    steps = {"reset": {"m2": {"w": 18.74, "l": 0.5}, "m3": {"w": 16.88, "l": 0.8}, "ratio": 1.11,
                       "drift_mv": 0.2207, "drift_budget_mv": 0.2763},
             "recharge": {"w": 6.28}, "hold": {"c_hold": c_hold}, "follower": {"current": 4.48e-6}}
    return envelope.Outcome(folder / "env_hand.toml", values, steps=steps)


@pytest.mark.parametrize("c_hold, shown", [(86.4e-15, "86.4"), (1.25e-12, "1250.0")])
def test_note_gives_every_size_in_its_unit(tmp_path, c_hold, shown):
    text = envelope.render([_hand_outcome(tmp_path, c_hold)], tmp_path)
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith("| Chip |"))
    row = next(line for line in lines if line.startswith("| env_hand |"))
    cells = dict(zip((cell.strip() for cell in header.strip("|").split("|")),
                     (cell.strip() for cell in row.strip("|").split("|"))))
    assert cells["C_H (fF)"] == shown
    assert (cells["M2 W/L"], cells["M3 W/L"], cells["k"]) == ("18.74/0.50", "16.88/0.80", "1.11")
    assert (cells["Drift (mV)"], cells["M1 W"], cells["Follower (uA)"]) == ("0.221 of 0.276", "6.28", "4.48")
    assert cells["Outcome"] == "sized"
