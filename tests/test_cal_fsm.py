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
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True)
    return image


def run(bench, *arguments):
    result = subprocess.run(["vvp", "-n", str(bench), *arguments], capture_output=True, text=True, check=True)
    found = dict(re.findall(r"(\w+) = (-?\d+)", result.stdout))
    assert "errors" in found, result.stdout
    assert int(found["errors"]) == 0, result.stdout
    return {name: int(value) for name, value in found.items()}


# Current in fine steps is 32 per coarse code plus the fine code, and the
# targets are given doubled so that they fall between codes.

def test_search_finds_the_last_code_below_the_target(bench):
    found = run(bench, "+target_x2=5481")
    assert (found["coarse"], found["fine"], found["error"]) == (85, 20, 0)
    assert found["done_cycle"] == 154


def test_coarse_search_holds_the_fine_code_at_eight(bench):
    # 84 x 32 + 8 is below 2724.5 and 85 x 32 + 8 is above, so coarse ends at
    # 84 and not at 85, which a fine hold of 0 would give.
    found = run(bench, "+target_x2=5449")
    assert (found["coarse"], found["fine"], found["error"]) == (84, 36, 0)


def test_fine_codes_below_the_hold_undo_a_wrong_coarse_keep(bench):
    found = run(bench, "+target_x2=5449", "+flip=7")
    assert (found["coarse"], found["fine"], found["error"]) == (85, 4, 0)


def test_error_at_the_top_of_the_range(bench):
    found = run(bench, "+target_x2=99999")
    assert (found["coarse"], found["fine"], found["error"]) == (127, 127, 1)


def test_error_at_the_bottom_of_the_range(bench):
    found = run(bench, "+target_x2=-1")
    assert (found["coarse"], found["fine"], found["error"]) == (0, 0, 1)


def test_error_when_the_fine_code_ends_at_its_top(bench):
    # A coarse step of 160 fine steps leaves a remainder that 127 codes miss.
    found = run(bench, "+target_x2=16300", "+coarse_step=160")
    assert (found["coarse"], found["fine"], found["error"]) == (50, 127, 1)


def test_error_when_the_fine_code_ends_at_zero(bench):
    # The last coarse decision keeps 51 where 50 was right, and no fine code
    # reaches back a whole coarse step.
    found = run(bench, "+target_x2=16020", "+coarse_step=160", "+flip=7")
    assert (found["coarse"], found["fine"], found["error"]) == (51, 0, 1)


def test_start_held_high_runs_one_calibration(bench):
    found = run(bench, "+target_x2=5481", "+held")
    assert found["busy_rises"] == 1
    assert (found["coarse"], found["fine"]) == (85, 20)


def test_starts_during_a_calibration_wait_for_its_end(bench):
    found = run(bench, "+target_x2=5481", "+queued")
    assert (found["coarse"], found["fine"]) == (33, 99)
    assert (found["busy_rises"], found["valid_rises"], found["ref_cycles"]) == (2, 1, 1)


def test_missing_target_fails(bench):
    with pytest.raises(subprocess.CalledProcessError):
        run(bench)
