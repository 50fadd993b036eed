import shutil
import subprocess
import sys

import pytest

from islotune import chip as chipfile
from islotune import devices, envelope, render, sizing


def _extracted(tmp_path_factory, name):
    """A chip built in a copy of the repository, where the build also runs signoff extract.

    Returns the copy's root, the chip, its steps and device table, the extracted netlist's path and
    what the build printed.
    """
    for tool in ("magic", "ngspice", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    root = tmp_path_factory.mktemp(f"extracted_{name}") / "root"
    shutil.copytree(render.ROOT, root, ignore=shutil.ignore_patterns("build", ".git", ".pytest_cache",
                                                                     "__pycache__", "*.egg-info"))
    build = subprocess.run([sys.executable, "-m", "islotune", "build", f"chips/{name}.toml"], cwd=root,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-1500:] + build.stderr[-1500:]
    chip = chipfile.load(render.ROOT / "chips" / f"{name}.toml")
    steps = sizing.size(chip)
    netlist = root / "build" / name / "extracted" / f"{render.top_name(chip)}.spice"
    assert netlist.exists(), build.stdout[-1500:]
    return {"root": root, "chip": chip, "steps": steps, "table": sizing.device_table(chip, steps),
            "netlist": netlist, "printed": build.stdout}


@pytest.fixture(scope="session")
def extracted_reference(tmp_path_factory):
    return _extracted(tmp_path_factory, "ref")


@pytest.fixture(scope="session")
def extracted_second(tmp_path_factory):
    return _extracted(tmp_path_factory, "cs47")


@pytest.fixture(scope="session")
def sized_reference():
    """The reference chip with its sizing steps and device table."""
    chip = chipfile.load(render.ROOT / "chips" / "ref.toml")
    steps = sizing.size(chip)
    return chip, steps, sizing.device_table(chip, steps)


@pytest.fixture(scope="session")
def envelope_outcomes():
    """Every chip of the envelope grid, loaded and sized once for the envelope and layout tests."""
    return envelope.survey(envelope.GRID, devices.load())
