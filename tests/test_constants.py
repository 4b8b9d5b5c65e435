# ============================================================================
# test_constants.py
# Design constants as Python, the decks and Icarus read them
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

from rembric import constants

ROOT = Path(__file__).resolve().parent.parent
PRINT = Path(__file__).resolve().parent / "cases" / "constants_print.sv"


def icarus_values(folder, work):
    """The constants as printed by a small program that includes the file in folder."""
    image = work / "constants_print.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), str(PRINT)], check=True)
    printed = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    lines = [line for line in printed.splitlines() if re.fullmatch(r"\w+ = \d+", line)]
    return constants.spice_params("\n".join(f".param {line}" for line in lines))


def differences(expected, found):
    names = sorted(set(expected) | set(found))
    return {name: (expected.get(name), found.get(name)) for name in names if expected.get(name) != found.get(name)}


def changed_copy(tmp_path, old, new):
    folder = tmp_path / "changed"
    folder.mkdir()
    text = constants.SOURCE.read_text()
    assert text.count(old) == 1
    (folder / constants.SOURCE.name).write_text(text.replace(old, new))
    return folder


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------


def test_known_values():
    assert constants.FINE_HOLD == 8
    assert (constants.COARSE_FIRST, constants.FINE_FIRST, constants.GAIN_FIRST) == (64, 64, 32)
    assert (constants.COARSE_WINDOW, constants.FINE_WINDOW, constants.GAIN_WINDOW) == (4, 10, 10)
    assert constants.FINE_MOVES == (32, 16, 8, 4, 4, 2, 2, 1, 1)


def test_python_spice_and_icarus_agree(tmp_path):
    subprocess.run(["make", "-s", "-C", str(ROOT), "build/constants.spice"], check=True)
    spice = constants.spice_params((ROOT / "build" / "constants.spice").read_text())
    icarus = icarus_values(constants.SOURCE.parent, tmp_path)
    assert len(constants.VALUES) == 13
    assert differences(constants.VALUES, spice) == {}
    assert differences(constants.VALUES, icarus) == {}


def test_changed_icarus_copy_disagrees(tmp_path):
    folder = changed_copy(tmp_path, "FINE_HOLD       = 8;", "FINE_HOLD       = 9;")
    assert differences(constants.VALUES, icarus_values(folder, tmp_path)) == {"FINE_HOLD": (8, 9)}


def test_changed_move_in_an_icarus_copy_disagrees(tmp_path):
    folder = changed_copy(tmp_path, "8'd4, 8'd4, 8'd2", "8'd4, 8'd3, 8'd2")
    found = differences(constants.VALUES, icarus_values(folder, tmp_path))
    assert list(found) == ["FINE_MOVES"]


def test_changed_spice_copy_disagrees():
    text = constants.spice(constants.VALUES).replace("FINE_WINDOW       = 10", "FINE_WINDOW       = 12")
    assert differences(constants.VALUES, constants.spice_params(text)) == {"FINE_WINDOW": (10, 12)}


def test_spice_writes_every_constant():
    text = constants.spice(constants.VALUES)
    assert ".param FINE_HOLD         = 8" in text.splitlines()
    assert ".param FINE_MOVE_8       = 1" in text.splitlines()
    assert constants.spice_params(text) == constants.VALUES


# ----------------------------------------------------------------------------
# Missing or garbled file
# ----------------------------------------------------------------------------


def source_without(pattern):
    return "\n".join(line for line in constants.SOURCE.read_text().splitlines() if not re.search(pattern, line))


def test_missing_constant_fails():
    with pytest.raises(constants.ConstantsError, match="FINE_HOLD"):
        constants.parse(source_without(r"\bFINE_HOLD\b"))
    with pytest.raises(constants.ConstantsError, match="FINE_MOVES"):
        constants.parse(source_without(r"\bFINE_MOVES\s*="))


@pytest.mark.parametrize("old, new", [
    ("FINE_HOLD       = 8;", "FINE_HOLD       = 8"),
    ("FINE_HOLD       = 8;", "FINE_HOLD       = eight;"),
    ("FINE_HOLD       = 8;", "FINE_HOLD       = 8.0;"),
    ("8'd16", "8'h10"),
    ("8'd16, ", ""),
    ("localparam int GAIN_WINDOW", "localparam int GAIN_WINDOWS"),
])
def test_garbled_line_fails(old, new):
    with pytest.raises(constants.ConstantsError):
        constants.parse(constants.SOURCE.read_text().replace(old, new))


def test_constant_given_twice_fails():
    text = constants.SOURCE.read_text()
    with pytest.raises(constants.ConstantsError, match="twice"):
        constants.parse(text + "localparam int FINE_HOLD       = 9;\n")


def test_odd_fine_window_fails():
    with pytest.raises(constants.ConstantsError, match="even"):
        constants.parse(constants.SOURCE.read_text().replace("FINE_WINDOW     = 10;", "FINE_WINDOW     = 9;"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(constants.ConstantsError, match="missing"):
        constants.load(tmp_path / "rembric_constants.svh")


def test_garbled_spice_fails():
    with pytest.raises(constants.ConstantsError):
        constants.spice_params(".param FINE_HOLD = 8\n.parm FINE_WINDOW = 10\n")
    with pytest.raises(constants.ConstantsError):
        constants.spice_params(".param FINE_MOVE_0 = 32\n.param FINE_MOVE_2 = 8\n")
