# ============================================================================
# test_logic.py
# Counts and runs of the logic bench
# ============================================================================

from pathlib import Path

import pytest

from rembric import logic

CASES = Path(__file__).resolve().parent / "cases"

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------


def test_counts_known_answer():
    text = "calibrations and measurements = 40\nfailures = 3\nchecks = 1207\n"
    assert logic.counts(text, ["failures", "checks"]) == {"failures": 3, "checks": 1207}


def test_missing_count_fails():
    with pytest.raises(logic.LogicError):
        logic.counts("checks = 1207\n", ["failures", "checks"])


@pytest.mark.parametrize("value", ["3.0", "x", "-1", "", "3 of 7"])
def test_garbled_count_fails(value):
    with pytest.raises(logic.LogicError):
        logic.counts(f"failures = {value}\nchecks = 1207\n", ["failures", "checks"])


def test_count_printed_twice_fails():
    # A bench that restarts prints its counts again, and neither is taken.
    with pytest.raises(logic.LogicError):
        logic.counts("failures = 0\nchecks = 10\nfailures = 4\nchecks = 20\n", ["failures", "checks"])


def test_nothing_checked_fails():
    with pytest.raises(logic.LogicError):
        logic.counts("failures = 0\nchecks = 0\n", ["failures", "checks"])
    with pytest.raises(logic.LogicError):
        logic.counts("unknown_outputs = 0\nreset_samples = 0\n", ["unknown_outputs", "reset_samples"])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def test_clean_run_is_read(tmp_path):
    text = logic.simulate("logic_pass", [CASES / "logic_pass.sv"], tmp_path)
    assert logic.counts(text, ["failures", "checks"]) == {"failures": 0, "checks": 12}


def test_stop_after_the_counts_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.simulate("logic_fatal", [CASES / "logic_fatal.sv"], tmp_path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate("logic_broken", [CASES / "logic_broken.sv"], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.simulate("logic_pass", [CASES / "logic_pass.sv", CASES / "no_such_file.sv"], tmp_path)


def test_main_prints_counts_and_fails_on_a_stop(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "RTL", [])
    monkeypatch.setattr(logic, "RUNS", {"logic_pass": (CASES / "logic_pass.sv", ["failures", "checks"])})
    assert logic.main() == 0
    assert capsys.readouterr().out == "failures = 0\nchecks = 12\n"
    monkeypatch.setattr(logic, "RUNS", {"logic_fatal": (CASES / "logic_fatal.sv", ["failures", "checks"])})
    assert logic.main() == 1
    assert "failures" not in capsys.readouterr().out
