import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from islotune import sizing

DECK = Path(__file__).parent / "cases" / "device_constants.sp"


def run_deck(tmp_path, corner, temp):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "constants.sp"
    deck.write_text(DECK.read_text().replace("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("CORNER", corner).replace("TEMP", temp))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    line = next((line for line in result.stdout.splitlines() if line.startswith("RESULT")), None)
    assert line is not None, f"ngspice printed no RESULT line:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    fields = line.split()[1:]
    return {name: float(value) for name, value in zip(fields[::2], fields[1::2])}


def test_switch_constants_match_a_direct_operating_point(tmp_path):
    values = run_deck(tmp_path, "ss", "125")
    assert values["rn_ohm_um"] == pytest.approx(sizing.NFET_RON_W[0.5], rel=0.01)
    assert abs(values["rtp_ohm_um"]) == pytest.approx(sizing.TG_PFET_RON_W, rel=0.01)
    assert abs(values["rtn_ohm_um"]) == pytest.approx(sizing.TG_NFET_RON_W, rel=0.01)
    assert abs(values["rp_ohm_um"]) == pytest.approx(sizing.PFET_RON_W, rel=0.01)


def test_follower_constant_matches_a_direct_operating_point(tmp_path):
    values = run_deck(tmp_path, "ss", "-40")
    assert values["vgs_follower"] == pytest.approx(sizing.FOLLOWER_VSG_MAX, abs=0.005)
