# ============================================================================
# test_drift.py
# Drift bench decks and figures
# ============================================================================

import shutil
from pathlib import Path

import pytest

from rembric import decks, drift, figures, measure

CASES = Path(__file__).parent / "cases"
HEADER = ".option seed=1\n.temp 27\n.param vdd=1.8\n.param vref=0.9\n"
CODE = 85 * 128 + 65

# A stand-in for ngspice that prints a stored log for each deck of the bench.
FAKE_NGSPICE = """#!/bin/sh
case "$2" in
  drift_calibrate.sp) cat "$FAKE_CASES/calibrate_known.log" ;;
  drift_cold.sp)      cat "$FAKE_CASES/drift_cold.log" ;;
  drift_hot.sp)       cat "$FAKE_CASES/drift_hot.log" ;;
  *)                  echo "Error: no case for $2" ;;
esac
exit ${FAKE_STATUS:-0}
"""


# ----------------------------------------------------------------------------
# Whole command against stored logs
# ----------------------------------------------------------------------------


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder, the signoff environment, a fake ngspice and a copy of the cases."""
    tools, cases, run = tmp_path / "bin", tmp_path / "cases", tmp_path / "run"
    for folder in (tools, cases, run):
        folder.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    for name in ("calibrate_known.log", "drift_cold.log", "drift_hot.log"):
        shutil.copy(CASES / name, cases / name)
    (run / "header.spice").write_text(HEADER)
    (run / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{tools}:{Path(shutil.which('sh')).parent}")
    monkeypatch.setenv("FAKE_CASES", str(cases))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_OFFSET_MV", "20")
    return cases


def run(capsys):
    status = drift.main()
    return status, figures.parse(capsys.readouterr().out)


def test_drift_known_answer(bench, capsys):
    # 27 C: -42.0 uV at 47.6 V/V. Cold: 5.856 mV of ramp at 48.8 V/V is +120 uV.
    # Hot: -5.049 mV at 45.9 V/V is -110 uV.
    status, printed = run(capsys)
    assert status == 0
    assert printed["coarse_code"] == 85 and printed["fine_code"] == 65
    assert printed["residual_signed_uv"] == pytest.approx(-42.0, rel=1e-6)
    assert printed["cold_residual_uv"] == pytest.approx(120.0, rel=1e-5)
    assert printed["cold_residual_signed_uv"] == pytest.approx(120.0, rel=1e-5)
    assert printed["cold_shift_uv"] == pytest.approx(162.0, rel=1e-5)
    assert printed["cold_gain"] == pytest.approx(48.8, rel=1e-6)
    assert printed["hot_residual_uv"] == pytest.approx(110.0, rel=1e-5)
    assert printed["hot_residual_signed_uv"] == pytest.approx(-110.0, rel=1e-5)
    assert printed["hot_shift_uv"] == pytest.approx(-68.0, rel=1e-5)
    assert printed["hot_gain"] == pytest.approx(45.9, rel=1e-6)


def test_drift_failed_simulation_fails(bench, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_STATUS", "1")
    status, printed = run(capsys)
    assert status == 1 and "cold_residual_uv" not in printed


def test_drift_ngspice_error_fails(bench, capsys):
    log = bench / "drift_hot.log"
    log.write_text(log.read_text() + "Error: measure  hold_high_v  find(AT) : out of interval\n")
    status, printed = run(capsys)
    assert status == 1 and "hot_residual_uv" not in printed


def test_drift_missing_figure_fails(bench, capsys):
    log = bench / "drift_cold.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("hold_low_v")))
    status, printed = run(capsys)
    assert status == 1 and "cold_residual_uv" not in printed


def test_drift_run_at_another_temperature_fails(bench, capsys):
    log = bench / "drift_cold.log"
    log.write_text(log.read_text().replace("TEMP = -40.000000", "TEMP = 27.000000"))
    status, _ = run(capsys)
    assert status == 1


def test_drift_other_code_held_fails(bench, capsys):
    log = bench / "drift_hot.log"
    log.write_text(log.read_text().replace("held_bit0_v         =  1.8", "held_bit0_v         =  0.0"))
    status, _ = run(capsys)
    assert status == 1


def test_drift_without_its_offset_fails(bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_OFFSET_MV")
    status, printed = run(capsys)
    assert status == 2 and not printed


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def test_held_offset_keeps_its_sign():
    found = figures.parse((CASES / "drift_hot.log").read_text())
    offset, gain = drift.held(found, 1.8, CODE)
    assert offset == pytest.approx(-110e-6, rel=1e-5)
    assert gain == pytest.approx(45.9, rel=1e-6)


def test_held_garbled_level_fails():
    found = figures.parse((CASES / "drift_cold.log").read_text().replace("9.004000000e-01", "nan"))
    with pytest.raises(figures.FigureError):
        drift.held(found, 1.8, CODE)


def test_held_bit_between_levels_fails():
    found = figures.parse((CASES / "drift_cold.log").read_text())
    found["held_bit6_v"] = 0.9
    with pytest.raises(measure.MeasureError):
        drift.held(found, 1.8, CODE)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------


def test_flatten_reads_includes_relative_to_each_file(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "top.sp").write_text("title\n.include ../spice/middle.spice\nv1 a 0 1\n")
    (tmp_path / "spice" / "middle.spice").write_text(".include 'leaf.spice'\nr1 a 0 1k\n")
    (tmp_path / "spice" / "leaf.spice").write_text('.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    text = decks.flatten(tmp_path / "bench" / "top.sp", root=tmp_path)
    assert f'sim_args=["{tmp_path}/build/x.vvp"]' in text
    assert text.index("sim_args") < text.index("r1 a 0 1k") < text.index("v1 a 0 1")
    assert ".include" not in text


def test_flatten_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.include absent.spice\n")
    with pytest.raises(drift.DeckError):
        decks.flatten(tmp_path / "top.sp", root=tmp_path)


def test_flatten_refuses_own_models_and_loops(tmp_path):
    (tmp_path / "models.sp").write_text("title\n.lib /some/models.spice tt\n")
    with pytest.raises(drift.DeckError):
        decks.flatten(tmp_path / "models.sp", root=tmp_path)
    (tmp_path / "loop.sp").write_text("title\n.include loop.sp\n")
    with pytest.raises(drift.DeckError):
        decks.flatten(tmp_path / "loop.sp", root=tmp_path)


def test_held_deck_from_the_gain_template():
    header = drift.at_temperature(HEADER, drift.TEMPERATURES["cold"])
    text = drift.deck("held", drift.HELD_DECK, header, "cells.spice", -20, drift.held_edits(CODE))
    lines = text.splitlines()
    assert lines[0] == "held" and ".temp -40" in lines and ".temp 27" not in lines
    # the template's code and the bench's offset come after the defaults
    assert lines.index(f".param load_code = {CODE}") > lines.index(".param load_code = 0")
    assert lines.index(".param offset_mv=-20") > lines.index(".param offset_mv = 0")
    assert "pwl(0 0 17.5u 0 17.6u 1m)" in text and 'echo "step_mv = 1"' in text
    assert sum(line.startswith("meas tran held_bit") for line in lines) == 14
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert "$ROOT" not in text


def test_template_edit_must_match_once():
    with pytest.raises(drift.DeckError):
        decks.edit("vsignal a b pwl(0 0)\n", [("pwl(0 -2m 17.5u -2m 17.6u 2m)", "pwl(0 0)")])
    with pytest.raises(drift.DeckError):
        decks.edit(".endc\n.endc\n", [(".endc", ".endc")])


def test_temperature_line_must_be_single():
    assert drift.header_temperature(drift.at_temperature(HEADER, 85)) == 85
    with pytest.raises(drift.DeckError):
        drift.at_temperature(".param vdd=1.8\n", 85)
    with pytest.raises(drift.DeckError):
        drift.header_temperature(HEADER + ".temp 85\n")
