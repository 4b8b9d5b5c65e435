# ============================================================================
# test_measure.py
# Known-answer tests of the bench measurements
# ============================================================================

import math

import numpy as np
import pytest

from rembric import measure

# ----------------------------------------------------------------------------
# Residual offset and gain
# ----------------------------------------------------------------------------


def test_offset_and_gain_known_answer():
    gain, offset = 47.6, 30e-6
    level = 0.9012
    hold_zero = level + gain * offset
    hold_step = level + gain * (offset + 1e-3)
    found_offset, found_gain = measure.offset_and_gain(level, hold_zero, level, hold_step, 1e-3)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert found_offset == pytest.approx(offset, rel=1e-9)


def test_offset_keeps_its_sign():
    level = 0.9
    found, _ = measure.offset_and_gain(level, level - 47.6 * 300e-6, level, level + 47.6 * 0.7e-3, 1e-3)
    assert found == pytest.approx(-300e-6, rel=1e-9)


def test_swapped_levels_fail():
    # The reset level and the held end exchanged give a negative gain.
    with pytest.raises(measure.MeasureError):
        measure.offset_and_gain(0.9, 0.9, 0.95, 0.9, 1e-3)


def test_zero_step_fails():
    with pytest.raises(measure.MeasureError):
        measure.offset_and_gain(0.9, 0.91, 0.9, 0.95, 0.0)


def test_code_from_bits_msb_first():
    volts = [1.8 if bit == "1" else 0.0 for bit in "10000001000001"]
    code = measure.code_from_bits(volts, 1.8)
    assert code >> 7 == 0b1000000
    assert code & 127 == 0b1000001


def test_code_bit_between_levels_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_from_bits([1.8, 0.9, 0.0], 1.8)


def test_cycles():
    assert measure.cycles(1.2e-6, 141.5e-6, 1e-6) == pytest.approx(140.3)
    with pytest.raises(measure.MeasureError):
        measure.cycles(141.5e-6, 1.2e-6, 1e-6)


# ----------------------------------------------------------------------------
# Window noise
# ----------------------------------------------------------------------------


def test_white_noise_over_window():
    # White density e over an integration of T has variance e^2 / (2 T).
    frequency = np.linspace(0.0, 2e8, 400001)
    density = np.full_like(frequency, 100e-9)
    found = measure.window_noise(frequency, density, 10e-6)
    assert found == pytest.approx(100e-9 / math.sqrt(2 * 10e-6), rel=0.01)


def test_window_noise_scales_with_window():
    frequency = np.linspace(0.0, 2e8, 400001)
    density = np.full_like(frequency, 100e-9)
    short = measure.window_noise(frequency, density, 2.5e-6)
    long = measure.window_noise(frequency, density, 10e-6)
    assert short / long == pytest.approx(2.0, rel=0.02)


def test_window_noise_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.window_noise([1.0, 2.0], [1e-9], 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.window_noise([2.0, 1.0], [1e-9, 1e-9], 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.window_noise([1.0, 2.0], [1e-9, float("nan")], 10e-6)


def white_over_window(corner=None):
    frequency = np.logspace(-3, 8, 11 * 40 + 1)
    density = np.full_like(frequency, 100e-9) if corner is None else 100e-9 * np.sqrt(1 + corner / frequency)
    return frequency, density


def test_window_noise_split_known_answer():
    # Below 1 kHz sinc^2 of a 10 us window is within 4e-4 of one, so white
    # 100 nV/rtHz leaves 100 nV x sqrt(1 kHz) = 3.162 uV there, and the rest
    # of 22.36 uV above.
    frequency, density = white_over_window()
    below, above = measure.window_noise_split(frequency, density, 10e-6, 1e3)
    assert below == pytest.approx(3.162e-6, rel=1e-3)
    assert math.hypot(below, above) == pytest.approx(measure.window_noise(frequency, density, 10e-6), rel=1e-6)
    assert above == pytest.approx(math.sqrt(22.36e-6 ** 2 - 3.162e-6 ** 2), rel=0.01)


def test_window_noise_split_between_points():
    # A corner between grid points gets a point of its own: 2 kHz of white
    # noise below it, not the nearest point's share.
    frequency, density = white_over_window()
    below, _ = measure.window_noise_split(frequency, density, 10e-6, 2e3)
    assert below == pytest.approx(100e-9 * math.sqrt(2e3), rel=2e-3)


def test_window_noise_split_outside_the_run_fails():
    frequency, density = white_over_window()
    with pytest.raises(measure.MeasureError):
        measure.window_noise_split(frequency, density, 10e-6, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.window_noise_split([], [], 10e-6, 1e3)


def test_white_and_flicker_known_answer():
    # The floor is the white density, and the flicker share from 1 mHz with
    # a 1 kHz corner is 13.23 uV (see the chain's noise test).
    frequency, density = white_over_window(corner=1e3)
    floor, white, flicker = measure.white_and_flicker(frequency, density, 10e-6)
    assert floor == pytest.approx(100e-9, rel=0.01)
    assert white == pytest.approx(22.36e-6, rel=0.01)
    assert flicker == pytest.approx(13.23e-6, rel=0.03)


def test_white_and_flicker_without_a_flat_band_fails():
    frequency = np.logspace(-3, 3, 61)
    with pytest.raises(measure.MeasureError):
        measure.white_and_flicker(frequency, np.full_like(frequency, 1e-7), 10e-6)


def single_pole(pole, density=1e-6):
    frequency = np.logspace(-3, 9, 12 * 20 + 1)
    return frequency, density / np.sqrt(1 + (frequency / pole) ** 2)


def test_sampled_difference_of_a_single_pole():
    # e^2 pi f_p / 2 of power, of which a difference of samples dt apart
    # keeps 2 (1 - exp(-2 pi f_p dt)).
    for interval in (11e-6, 22e-6):
        frequency, density = single_pole(1e4)
        power = 1e-12 * math.pi * 1e4 / 2 * 2 * (1 - math.exp(-2 * math.pi * 1e4 * interval))
        assert measure.sampled_difference_noise(frequency, density, interval) == pytest.approx(
            math.sqrt(power), rel=3e-3)


def test_sampled_difference_sees_a_doubled_interval():
    frequency, density = single_pole(1e4)
    short = measure.sampled_difference_noise(frequency, density, 11e-6)
    long = measure.sampled_difference_noise(frequency, density, 22e-6)
    assert long / short == pytest.approx(math.sqrt(0.7491 / 0.4995), rel=3e-3)


def test_sampled_difference_rejects_bad_input():
    frequency, density = single_pole(1e4)
    with pytest.raises(measure.MeasureError):
        measure.sampled_difference_noise(frequency, density, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.sampled_difference_noise(frequency[:-1], density, 11e-6)
    with pytest.raises(measure.MeasureError):
        measure.sampled_difference_noise([], [], 11e-6)


def test_root_sum_square():
    assert measure.root_sum_square(3.0, 4.0) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        measure.root_sum_square(3.0, float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.root_sum_square()


# ----------------------------------------------------------------------------
# Nonlinearity
# ----------------------------------------------------------------------------


def test_nonlinearity_of_a_line_is_zero():
    inputs = np.linspace(-5e-3, 5e-3, 11)
    assert measure.nonlinearity(inputs, -3.0 * inputs + 0.2) == pytest.approx(0.0, abs=1e-9)


def test_nonlinearity_known_bow():
    # y = x + a x^2 over [-1, 1]: the fit is x + a/3 (least squares on 11 points
    # gives a mean of x^2 of 0.4), so the worst deviation is at the ends.
    inputs = np.linspace(-1, 1, 11)
    bow = 0.02
    outputs = inputs + bow * inputs ** 2
    mean_square = np.mean(inputs ** 2)
    expected = 100 * bow * (1 - mean_square) / 2
    assert measure.nonlinearity(inputs, outputs) == pytest.approx(expected, rel=1e-6)


def test_nonlinearity_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity([0, 1], [0, 1])
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity([0, 1, 2], [1, 1, 1])


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_single_pole_is_ninety():
    frequency = np.logspace(0, 9, 4000)
    loop = two_pole(frequency, 1e4, 100.0, 1e12)
    assert measure.phase_margin(frequency, loop) == pytest.approx(90.0, abs=0.5)


def test_phase_margin_second_pole_at_crossing():
    # With the second pole at the unity-gain frequency of the first, the margin is about 52 degrees.
    frequency = np.logspace(0, 9, 4000)
    loop = two_pole(frequency, 1e4, 100.0, 1e6)
    assert measure.phase_margin(frequency, loop) == pytest.approx(51.8, abs=0.5)


def test_positive_feedback_is_refused():
    frequency = np.logspace(0, 9, 400)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -two_pole(frequency, 1e4, 100.0, 1e6))


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1e4, 1e6, 1e7))


# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------


def test_worst_in_both_orders():
    assert measure.worst({"a": 61.0, "b": 57.0}) == ("b", 57.0)
    assert measure.worst({"b": 57.0, "a": 61.0}) == ("b", 57.0)
    assert measure.worst({"a": 3.0, "b": 9.0}, lowest=False) == ("b", 9.0)
    assert measure.worst({"b": 9.0, "a": 3.0}, lowest=False) == ("b", 9.0)
    with pytest.raises(measure.MeasureError):
        measure.worst({})


# ----------------------------------------------------------------------------
# Loop gain from a double injection
# ----------------------------------------------------------------------------


def injected(gain, source, load):
    """A driver of gain -gain and impedance source into a load, probed between them."""
    load_v = -1 / (1 + gain + source / load)
    driver_v = 1 + load_v
    node = 1 / (1 / load + (gain + 1) / source)
    probe_i = (-gain * node - node) / source
    return driver_v, load_v, probe_i


def test_loop_gain_with_loading():
    frequency = np.logspace(0, 9, 400)
    gain = two_pole(frequency, 1e4, 100.0, 1e6)
    source = 20e3 + 0 * frequency
    load = 1 / (2j * np.pi * frequency * 1e-12) + 5e3
    expected = gain * load / (load + source)
    found = measure.loop_gain(*injected(gain, source, load))
    assert np.allclose(found, expected, rtol=1e-9)


def test_loop_gain_sign_of_a_swapped_probe():
    # Read from the wrong side, the same loop no longer looks negative.
    frequency = np.logspace(0, 9, 400)
    gain = two_pole(frequency, 1e4, 100.0, 1e6)
    driver_v, load_v, probe_i = injected(gain, 20e3 + 0 * frequency, 1e6 + 0 * frequency)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, measure.loop_gain(load_v, driver_v, probe_i))
