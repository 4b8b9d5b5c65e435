# ============================================================================
# test_cal_fsm.py
# cal_fsm sequences in Icarus against an ideal ramp
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "tests" / "cal_fsm_tb.sv"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("cal_fsm") / "cal_fsm_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), *map(str, SOURCES)],
                   check=True)
    return image


def run(bench, *arguments):
    """Counts of the last case line, and the bench's error count, which must be 0."""
    result = subprocess.run(["vvp", "-n", str(bench), *arguments], capture_output=True, text=True, check=True)
    found = dict(re.findall(r"(\w+) = (-?\d+)", result.stdout))
    assert "errors" in found, result.stdout
    assert int(found["errors"]) == 0, result.stdout
    return {name: int(value) for name, value in found.items()}


# Current in fine steps is 32 per coarse code plus the fine code, and the
# targets are given in quarter steps so that they fall between codes and
# between the midpoints of codes.

# ----------------------------------------------------------------------------
# Offset calibration
# ----------------------------------------------------------------------------


def test_search_ends_on_the_nearest_code(bench):
    # 2740.75 is 20.75 above 85 x 32, nearer 21 than 20
    found = run(bench, "+target_x4=10963")
    assert (found["coarse"], found["fine"], found["error"]) == (85, 21, 0)
    assert found["done_cycle"] == 196


def test_search_ends_below_when_that_is_nearer(bench):
    found = run(bench, "+target_x4=10961")
    assert (found["coarse"], found["fine"], found["error"]) == (85, 20, 0)


def test_coarse_search_holds_the_fine_code_at_eight(bench):
    # 84 x 32 + 8 is below 2724.25 and 85 x 32 + 8 is above, so coarse ends at
    # 84 and not at 85, which a fine hold of 0 would give.
    found = run(bench, "+target_x4=10897")
    assert (found["coarse"], found["fine"], found["error"]) == (84, 36, 0)


def test_fine_codes_below_the_hold_undo_a_wrong_coarse_keep(bench):
    found = run(bench, "+target_x4=10897", "+flip=7")
    assert (found["coarse"], found["fine"], found["error"]) == (85, 4, 0)


def test_wrong_fine_decision_in_the_middle_is_recovered(bench):
    # The fourth fine decision, at trial 24, is turned up instead of down.
    found = run(bench, "+target_x4=10963", "+flip=11")
    assert (found["coarse"], found["fine"]) == (85, 21)


def test_wrong_last_fine_decision_costs_one_code(bench):
    # The ninth fine decision has no redundancy left after it.
    found = run(bench, "+target_x4=10963", "+flip=16")
    assert (found["coarse"], found["fine"]) == (85, 20)


def test_error_at_the_top_of_the_range(bench):
    found = run(bench, "+target_x4=999999")
    assert (found["coarse"], found["fine"], found["error"]) == (127, 127, 1)


def test_error_at_the_bottom_of_the_range(bench):
    found = run(bench, "+target_x4=-5")
    assert (found["coarse"], found["fine"], found["error"]) == (0, 0, 1)


def test_error_when_the_fine_code_ends_at_its_top(bench):
    # A coarse step of 160 fine steps leaves a remainder that 127 codes miss.
    found = run(bench, "+target_x4=32600", "+coarse_step=160")
    assert (found["coarse"], found["fine"], found["error"]) == (50, 127, 1)


def test_error_when_the_fine_code_ends_at_zero(bench):
    # The last coarse decision keeps 51 where 50 was right, and no fine code
    # reaches back a whole coarse step.
    found = run(bench, "+target_x4=32040", "+coarse_step=160", "+flip=7")
    assert (found["coarse"], found["fine"], found["error"]) == (51, 0, 1)


# ----------------------------------------------------------------------------
# Gain trim
# ----------------------------------------------------------------------------


def test_gain_trim_ends_on_the_largest_code_below_target(bench):
    found = run(bench, "+target_x4=0", "+gain", "+gain_target_x2=41")
    assert (found["gain"], found["error"], found["gain_cycle"]) == (20, 0, 84)


@pytest.mark.parametrize("target_x2, code", [(200, 63), (1, 0)])
def test_gain_flag_at_either_end(bench, target_x2, code):
    found = run(bench, "+target_x4=0", "+gain", f"+gain_target_x2={target_x2}")
    assert (found["gain"], found["error"]) == (code, 1)


def test_gain_flag_survives_a_calibration(bench):
    found = run(bench, "+target_x4=10963", "+gain", "+gain_target_x2=200", "+then_calibrate")
    assert (found["coarse"], found["fine"], found["error"]) == (85, 21, 1)


def test_offset_flag_survives_a_gain_trim(bench):
    found = run(bench, "+target_x4=999999", "+then_gain")
    assert (found["gain"], found["error"]) == (32, 1)


# ----------------------------------------------------------------------------
# Starts
# ----------------------------------------------------------------------------


def test_start_held_high_runs_one_calibration(bench):
    found = run(bench, "+target_x4=10963", "+held")
    assert found["busy_rises"] == 1
    assert (found["coarse"], found["fine"]) == (85, 21)


def test_starts_during_a_calibration_wait_for_its_end(bench):
    # Served in order: gain trim, then the load, which replaces every code,
    # then the measurement.
    found = run(bench, "+target_x4=10963", "+queued")
    assert (found["gain"], found["coarse"], found["fine"]) == (17, 33, 99)
    assert (found["busy_rises"], found["valid_rises"], found["ref_cycles"]) == (3, 1, 1)


def test_missing_target_fails(bench):
    with pytest.raises(subprocess.CalledProcessError):
        run(bench)


def test_cosim_vectors_follow_the_ports(tmp_path):
    image = tmp_path / "cosim_order_tb.vvp"
    sources = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "rtl" / "cal_fsm_cosim.sv",
               ROOT / "tests" / "cases" / "cosim_order_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), *map(str, sources)],
                   check=True)
    text = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    assert "errors = 0" in text.splitlines(), text
    assert "codes = 18 44 101" in text.splitlines()
    assert int(re.search(r"^samples = (\d+)$", text, re.MULTILINE).group(1)) > 320
