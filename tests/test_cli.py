import re
from pathlib import Path

import pytest

from islotune import cli, model, parasitics

ROOT = Path(__file__).resolve().parent.parent


# SIZING LINES
def test_size_prints_a_line_for_every_step(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["size", str(ROOT / "chips" / "ref.toml")]) == 0
    lines = capsys.readouterr().out.splitlines()

    # t_p - 3 t_gap = 250 - 15 = 235 ns, three quarters to the reset and one to the recharge
    assert "  1 phase budget               reset 176.25 ns, recharge 58.75 ns, three gaps of 5 ns" in lines
    numbers = [int(number) for line in lines if (match := re.match(r"  (\d(?:, \d)*) ", line))
               for number in match[1].split(", ")]
    assert numbers[0] == 1 and sorted(set(numbers)) == list(range(1, 9)) and numbers == sorted(numbers)
    assert lines[-1] == "islotune: build/ref written"


# ERROR LINES
@pytest.mark.parametrize("content, words", [(None, "cannot be read (No such file or directory)"),
                                            (b"cs = = 3\n", "is not TOML ("),
                                            (bytes(range(256)), "is not a text file (byte 128 is not UTF-8)"),
                                            (b"\xef\xbb\xbfname = \"ref\"\n", "starts with a UTF-8 byte order mark"),
                                            (b"name = \"ref\"\n", "vin: missing")],
                         ids=["missing", "not_toml", "binary", "byte_order_mark", "key"])
@pytest.mark.parametrize("command", ["size", "build", "datasheet"])
def test_error_line_names_the_chip_file_once(tmp_path, monkeypatch, capsys, command, content, words):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    path = tmp_path / "ref.toml"
    if content is not None:
        path.write_bytes(content)
    assert cli.main([command, str(path)]) == 2
    printed = capsys.readouterr()
    lines = printed.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"islotune: {path}: {words}"), printed.err
    assert lines[0].count("ref.toml") == 1


@pytest.mark.parametrize("tool, arguments", [(model, ["check", "--no-note"]), (parasitics, [])],
                         ids=["model", "parasitics"])
def test_other_commands_name_the_chip_file_once(tmp_path, capsys, tool, arguments):
    path = tmp_path / "ref.toml"
    path.write_bytes(b"cs = = 3\n")
    assert tool.main(arguments[:1] + [str(path)] + arguments[1:]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{tool.__name__.split('.')[-1]}: {path}: is not TOML ("), lines
    assert lines[0].count("ref.toml") == 1


# FIGURES OF THE BUILD
@pytest.mark.parametrize("coupling_ff, words", [
    (-2.7e-8, "no VB to VA coupling down to 0.1 aF"),    # the hold run's reading of the reference block
    (0.0, "no VB to VA coupling down to 0.1 aF"),
    (4.9e-5, "no VB to VA coupling down to 0.1 aF"),     # 0.049 aF, under half a step
    (-4.9e-5, "no VB to VA coupling down to 0.1 aF"),
    (5.1e-5, "VB to VA coupling 0.1 aF (adds to C_S)"),
    (-2.0e-4, "VB to VA coupling -0.2 aF (adds to C_S)"),
    (3.4e-3, "VB to VA coupling 3.4 aF (adds to C_S)"),
    (0.9994, "VB to VA coupling 999.4 aF (adds to C_S)"),
    (1.0, "VB to VA coupling 1.00 fF (adds to C_S)"),
    (50.0, "VB to VA coupling 50.00 fF (adds to C_S)"),
])
def test_coupling_is_printed_in_words_and_steps_of_a_tenth_of_an_attofarad(coupling_ff, words):
    assert parasitics.coupling_words(coupling_ff) == words


def test_cp_line_prints_no_exponent(extracted_reference):
    line = next(line for line in extracted_reference["printed"].splitlines() if "C_P at VB, hold" in line)
    assert re.fullmatch(r"  C_P at VB, hold, tt +[0-9.]+ fF, (no VB to VA coupling down to 0\.1 aF|"
                        r"VB to VA coupling -?[0-9.]+ [af]F \(adds to C_S\))", line), line


def test_track_lines_say_when_the_peak_current_flows(extracted_reference):
    tracks = {line.split()[1]: line for line in extracted_reference["printed"].splitlines()
              if line.startswith("  track ")}
    assert sorted(tracks) == ["VA", "VB", "VIN", "VSS"]
    for net in ("VA", "VB", "VSS"):
        assert re.search(r" mA peak at \w+ as the reset starts \(V_IN / R_on of M2\), ", tracks[net]), tracks[net]
    assert re.search(r" mA peak at \w+ as the recharge starts \(V_IN / R_on of M1\), ", tracks["VIN"]), tracks["VIN"]
