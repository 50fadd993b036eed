"""Jinja2 rendering of the block netlist, the benches and the Magic script."""

from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
BENCHES = ("quiescent", "reset", "pedestal", "droop")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class _Table(dict):
    """A dict whose entries read as attributes in templates."""

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None


def _wrap(value):
    if isinstance(value, dict):
        return _Table({key: _wrap(item) for key, item in value.items()})
    if isinstance(value, list):
        return [_wrap(item) for item in value]
    return value


def top_name(chip):
    return f"dacea_{chip.name}"


def context(chip, steps, table):
    return {"chip": chip, "top": top_name(chip), "steps": _wrap(steps),
            "d": _wrap(table["devices"]), "c": _wrap(table["caps"]), "r": _wrap(table["resistors"])}


def netlist(chip, steps, table):
    return environment().get_template("dacea.spice.j2").render(context(chip, steps, table))


def bench(name, chip, steps, table):
    values = context(chip, steps, table)
    values["t"] = _wrap(bench_timing(chip, steps))
    return environment().get_template(f"benches/{name}.sp.j2").render(values)


def magic_script(chip, steps, table, plan):
    values = context(chip, steps, table)
    values["plan"] = _wrap(plan)
    return environment().get_template("dacea.tcl.j2").render(values)


def bench_timing(chip, steps):
    """Control edges of the benches in ns: two warm-up pulses 2 us apart, then the measured pulse."""
    raise NotImplementedError
