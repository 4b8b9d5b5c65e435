# ============================================================================
# test_linearity_sweep.py
# Post-processing of the transient linearity sweep
# ============================================================================

import numpy as np
import pytest

from rembric import figures, measure, post

GAIN = 47.5
SIGNALS = np.linspace(-5e-3, 5e-3, 21)
BITS = "10101011000001"


def sweep(ramps, starts=None):
    """The figures of a sweep log with these held ramps, one window every 15 us."""
    found = {"windows": 21.0, "signal_start_mv": -5.0, "signal_step_mv": 0.5, "error_v": 0.0}
    starts = 158.5e-6 + 15e-6 * np.arange(21) if starts is None else starts
    for number, (start, ramp) in enumerate(zip(starts, ramps), 1):
        found[f"ref_s{number}"] = start
        found[f"level_v{number}"] = 0.9003
        found[f"hold_v{number}"] = 0.9003 + ramp
    for index, bit in zip(range(13, -1, -1), BITS):
        found[f"bit_v{index}"] = 1.8 * (bit == "1")
    return found


def test_sweep_bow_known_answer():
    # A bow of 31.579 V/V^2 deviates by 31.579 x (25 - 9.1667) uV^2 = 0.5 mV at
    # each end from its best line, whose slope it leaves alone: 0.5 mV over
    # 475 mV of span is 0.10526 % FS, or 10.526 uV at the input.
    bow = 0.5e-3 / (25e-6 - np.mean(SIGNALS ** 2))
    result = post.linearity_sweep(sweep(GAIN * (SIGNALS + 10e-6) + bow * SIGNALS ** 2), 1.8)
    assert result["nonlinearity_pct"] == pytest.approx(0.105263, rel=1e-5)
    assert result["sweep_gain"] == pytest.approx(GAIN, rel=1e-9)
    assert result["deviation_uv"] == pytest.approx(10.5263, rel=1e-5)
    assert result["offset_uv"] == pytest.approx(10 + 1e6 * bow * np.mean(SIGNALS ** 2) / GAIN, rel=1e-6)
    assert result["coarse_code"] == 0b1010101 and result["fine_code"] == 0b1000001
    assert result["cal_error"] == 0


@pytest.mark.parametrize("bumped, bump", [(14, 0.95e-3), (4, -0.95e-3)])
def test_sweep_finds_the_bumped_window_on_either_side(bumped, bump):
    # One window bumped by 0.95 mV keeps 1 - 1/21 - k^2/770 of it as deviation,
    # k steps from the middle (k = 4 at +2 mV and -6 at -3 mV), and tilts the
    # line by bump k / (770 x 0.5 mV).
    ramps = GAIN * SIGNALS
    ramps[bumped] += bump
    steps = bumped - 10
    result = post.linearity_sweep(sweep(ramps), 1.8)
    kept = 1 - 1 / 21 - steps ** 2 / 770
    slope = GAIN + bump * steps / (770 * 0.5e-3)
    assert result["deviation_at_mv"] == pytest.approx(1e3 * SIGNALS[bumped])
    assert result["sweep_gain"] == pytest.approx(slope, rel=1e-9)
    assert result["deviation_uv"] == pytest.approx(1e6 * 0.95e-3 * kept / slope, rel=1e-6)
    assert result["nonlinearity_pct"] == pytest.approx(100 * 0.95e-3 * kept / (slope * 10e-3), rel=1e-6)


def test_sweep_with_levels_and_holds_swapped_fails():
    found = sweep(GAIN * SIGNALS)
    for number in range(1, 22):
        found[f"level_v{number}"], found[f"hold_v{number}"] = found[f"hold_v{number}"], found[f"level_v{number}"]
    with pytest.raises(measure.MeasureError):
        post.linearity_sweep(found, 1.8)


def test_sweep_missing_window_fails():
    found = sweep(GAIN * SIGNALS)
    del found["hold_v21"]
    with pytest.raises(figures.FigureError):
        post.linearity_sweep(found, 1.8)


def test_sweep_repeated_window_fails():
    starts = 158.5e-6 + 15e-6 * np.arange(21)
    starts[20] = starts[19]
    with pytest.raises(measure.MeasureError):
        post.linearity_sweep(sweep(GAIN * SIGNALS, starts), 1.8)


def test_sweep_log_through_the_command(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {float(value)!r}\n" for name, value in sweep(GAIN * SIGNALS).items()))
    assert post.main(["linearity_sweep", str(log), "--vdd", "1.8"]) == 0
    printed = figures.parse(capsys.readouterr().out)
    assert printed["nonlinearity_pct"] == pytest.approx(0, abs=1e-9)
    assert printed["sweep_gain"] == pytest.approx(GAIN, rel=1e-9)
    log.write_text(log.read_text().replace("level_v7 = ", "level_v7 = nan\nignored = "))
    assert post.main(["linearity_sweep", str(log), "--vdd", "1.8"]) != 0
