# ============================================================================
# test_post.py
# Post-processing of bench logs
# ============================================================================

from pathlib import Path

import pytest

from rembric import figures, post

CASES = Path(__file__).parent / "cases"


def run(capsys, bench, log, supply=1.8):
    status = post.main([bench, str(log), "--vdd", str(supply)])
    printed = figures.parse(capsys.readouterr().out)
    return status, printed


def test_figures_parse_and_require():
    found = figures.parse("a = 1.5\nb   =  -2e-3\nnot a figure\nc = nan\n")
    assert found["a"] == 1.5 and found["b"] == -2e-3
    with pytest.raises(figures.FigureError):
        figures.require(found, ["missing"])
    with pytest.raises(figures.FigureError):
        figures.require(found, ["c"])


def test_calibrate_known_case(capsys):
    status, printed = run(capsys, "calibrate", CASES / "calibrate_known.log")
    assert status == 0
    assert printed["residual_uv"] == pytest.approx(42.0, rel=1e-6)
    assert printed["residual_signed_uv"] == pytest.approx(-42.0, rel=1e-6)
    assert printed["step_gain"] == pytest.approx(47.6, rel=1e-6)
    assert printed["cycles"] == pytest.approx(140.304, abs=1e-3)
    assert printed["coarse_code"] == 85
    assert printed["fine_code"] == 65
    assert printed["cal_error"] == 0
    assert printed["stored_error_mv"] == pytest.approx(0.030, rel=1e-6)


def test_calibrate_missing_figure_fails(capsys, tmp_path):
    text = (CASES / "calibrate_known.log").read_text()
    cut = tmp_path / "cut.log"
    cut.write_text("\n".join(line for line in text.splitlines() if not line.startswith("hold_step_v")))
    status, printed = run(capsys, "calibrate", cut)
    assert status != 0 and "residual_uv" not in printed


def test_calibrate_garbled_figure_fails(capsys, tmp_path):
    text = (CASES / "calibrate_known.log").read_text()
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace("hold_zero_v", "hold_zero_v         =  nan\nignored"))
    status, _ = run(capsys, "calibrate", garbled)
    assert status != 0


def test_calibrate_without_the_stored_levels_prints_no_stored_figure(capsys, tmp_path):
    # A code-load run measures neither level, so it gets no stored-level
    # figure; a run that measured only one of the two is refused.
    text = (CASES / "calibrate_known.log").read_text().splitlines()
    load = tmp_path / "load.log"
    load.write_text("\n".join(line for line in text if not line.startswith(("stored_v", "ramp_start_v"))))
    status, printed = run(capsys, "calibrate", load)
    assert status == 0 and "stored_error_mv" not in printed
    assert printed["residual_uv"] == pytest.approx(42.0, rel=1e-6)
    half = tmp_path / "half.log"
    half.write_text("\n".join(line for line in text if not line.startswith("ramp_start_v")))
    status, printed = run(capsys, "calibrate", half)
    assert status != 0 and "stored_error_mv" not in printed


def test_calibrate_missing_log_fails(capsys, tmp_path):
    status, _ = run(capsys, "calibrate", tmp_path / "absent.log")
    assert status != 0


# ----------------------------------------------------------------------------
# Known answers at a corner whose gain is not the nominal one
# ----------------------------------------------------------------------------


def test_calibrate_divides_by_the_measured_gain(capsys):
    # 3.04 mV of ramp at 38.0 V/V is 80.0 uV. A nominal 47.6 V/V would read 63.9 uV.
    status, printed = run(capsys, "calibrate", CASES / "calibrate_slow.log", supply=1.7)
    assert status == 0
    assert printed["residual_uv"] == pytest.approx(80.0, rel=1e-6)
    assert printed["step_gain"] == pytest.approx(38.0, rel=1e-6)
    assert printed["cycles"] == pytest.approx(156.004, abs=1e-3)
    assert printed["coarse_code"] == 95
    assert printed["fine_code"] == 127
    assert printed["cal_error"] == 1
    # The ramp starts 0.06 mV below the stored level, read as a magnitude.
    assert printed["stored_error_mv"] == pytest.approx(0.060, rel=1e-6)


# ----------------------------------------------------------------------------
# Gain and supply current
# ----------------------------------------------------------------------------


def write_log(folder, values):
    log = folder / "run.log"
    log.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    return log


def test_gain_known_answer(capsys):
    # 160 mV over 4 mV at code 32, 200 mV over 4 mV after the trim, code 011011.
    status, printed = run(capsys, "gain", CASES / "gain_known.log")
    assert status == 0
    assert printed["untrimmed_gain"] == pytest.approx(40.0, rel=1e-9)
    assert printed["gain"] == pytest.approx(50.0, rel=1e-9)
    assert printed["gain_code"] == 27
    assert printed["trim_cycles"] == pytest.approx(86.3, abs=1e-6)
    assert printed["threshold_input_mv"] == pytest.approx(4.8, rel=1e-6)


def edited(tmp_path, changes, drop=()):
    text = (CASES / "gain_known.log").read_text().splitlines()
    lines = []
    for line in text:
        name = line.split("=")[0].strip()
        if name in drop:
            continue
        lines.append(f"{name} = {changes[name]!r}" if name in changes else line)
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    return log


def test_gain_threshold_input_is_a_magnitude(capsys, tmp_path):
    status, printed = run(capsys, "gain", edited(tmp_path, {"threshold_vout_v": 1.1965}))
    assert status == 0
    assert printed["threshold_input_mv"] == pytest.approx(4.8, rel=1e-6)


def test_gain_with_swapped_windows_fails(capsys, tmp_path):
    log = edited(tmp_path, {"level_v3": 0.9, "hold_v3": 1.005, "level_v4": 0.9002, "hold_v4": 0.8052})
    status, printed = run(capsys, "gain", log)
    assert status != 0 and "gain" not in printed


def test_gain_windows_before_the_trim_fail(capsys, tmp_path):
    status, printed = run(capsys, "gain", edited(tmp_path, {"gain_done_s": 125e-6}))
    assert status != 0 and "gain" not in printed


def test_gain_bit_between_levels_fails(capsys, tmp_path):
    status, _ = run(capsys, "gain", edited(tmp_path, {"gain_bit_v16": 0.9}))
    assert status != 0


@pytest.mark.parametrize("name", ["step_mv", "gain_done_s", "threshold_ref_v", "hold_v4", "gain_bit_v14"])
def test_gain_missing_figure_fails(capsys, tmp_path, name):
    status, printed = run(capsys, "gain", edited(tmp_path, {}, drop={name}))
    assert status != 0 and "gain" not in printed


def test_supply_known_answer_in_both_orders(capsys, tmp_path):
    log = write_log(tmp_path, {"measure_supply_a": -178.3e-6, "calibrate_supply_a": -185.7e-6})
    status, printed = run(capsys, "supply", log)
    assert status == 0
    assert printed["idd_ua"] == pytest.approx(178.3, rel=1e-9)
    assert printed["idd_calibrate_ua"] == pytest.approx(185.7, rel=1e-9)
    assert printed["idd_max_ua"] == pytest.approx(185.7, rel=1e-9)
    log = write_log(tmp_path, {"measure_supply_a": -190.1e-6, "calibrate_supply_a": -185.7e-6})
    status, printed = run(capsys, "supply", log)
    assert printed["idd_max_ua"] == pytest.approx(190.1, rel=1e-9)


def test_supply_current_of_the_wrong_sign_fails(capsys, tmp_path):
    log = write_log(tmp_path, {"measure_supply_a": 178.3e-6, "calibrate_supply_a": -185.7e-6})
    status, printed = run(capsys, "supply", log)
    assert status != 0 and "idd_ua" not in printed


def test_supply_missing_state_fails(capsys, tmp_path):
    log = write_log(tmp_path, {"measure_supply_a": -178.3e-6})
    status, _ = run(capsys, "supply", log)
    assert status != 0
