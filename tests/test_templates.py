import re

import jinja2
import pytest

from islotune import chip as chipfile
from islotune import layout, model, render, sizing

CHIP_FILES = sorted((render.ROOT / "chips").glob("*.toml"))
STATEMENT = re.compile(r"{%-?(.*?)-?%}", re.DOTALL)


class _Recording(jinja2.FileSystemLoader):
    """A template loader that records the name of every template it loads, included ones too."""

    def __init__(self, folder, loaded):
        super().__init__(folder)
        self.loaded = loaded

    def get_source(self, environment, template):
        self.loaded.add(template)
        return super().get_source(environment, template)


def _render_all(chip, monkeypatch):
    """Every text that a build renders for one chip, with the names of the templates that it loaded."""
    loaded = set()
    monkeypatch.setattr(render, "environment", lambda: jinja2.Environment(
        loader=_Recording(str(render.TEMPLATES), loaded), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True, cache_size=0))
    steps = sizing.size(chip)
    table = sizing.device_table(chip, steps)
    texts = {"netlist": render.netlist(chip, steps, table), "symbol": render.symbol(chip, steps, table),
             "magic": render.magic_script(chip, steps, table, layout.compute(chip, steps, table))}
    for name in render.BENCHES:
        texts[name] = render.bench(name, chip, steps, table)
    texts.update({f"model_{name}": text for name, text in model.texts(chip, steps, table).items()})
    return texts, loaded


def test_both_chips_have_a_chip_file():
    assert {path.stem for path in CHIP_FILES} >= {"ref", "cs47"}


def test_every_chip_renders_from_every_template_and_no_other(monkeypatch):
    templates = {str(path.relative_to(render.TEMPLATES)) for path in render.TEMPLATES.rglob("*.j2")}
    rendered = {}
    for path in CHIP_FILES:
        chip = chipfile.load(path)
        texts, loaded = _render_all(chip, monkeypatch)
        assert loaded == templates, path.name
        rendered[chip.name] = texts
    reference, second = rendered["ref"], rendered["cs47"]
    assert reference.keys() == second.keys()

    # the second chip's own values reach its texts
    assert all(reference[name] != second[name] for name in reference)
    assert "dacea_cs47" in second["netlist"] and "dacea_ref" not in second["netlist"]


@pytest.mark.parametrize("path", sorted(render.TEMPLATES.rglob("*.j2")), ids=lambda path: path.name)
def test_no_template_branches_on_a_chip(path):
    text = path.read_text()
    for statement in STATEMENT.findall(text):
        assert not re.search(r"\bchip\.name\b|\btop\b", statement), f"{path.name}: {{% {statement.strip()} %}}"
    for chip_path in CHIP_FILES:
        assert not re.search(rf"""["']{re.escape(chip_path.stem)}["']""", text), f"{path.name} names {chip_path.stem}"
