# ============================================================================
# test_dac_steps.py
# Coarse steps, fine span and supply move of the DAC step bench
# ============================================================================

import numpy as np
import pytest

from rembric import dac_steps, figures, measure

NANO = 1e-9


def point_lines(currents):
    return "\n".join(f"dac_point {coarse} {fine} {step} {current:.9e}"
                     for (coarse, fine, step), current in currents.items())


def ideal_log(unit=16 * NANO, span=50 * NANO, error=0.0, trim_share=0.0):
    """A DAC of exact 16 nA units and a 50 nA fine span. At the held codes the
    summing current moves ratiometrically with the supply, trim_core adds
    trim_share amps when its input currents move up, and the DACs add error
    amps more at the upper code when their supply moves up."""
    currents = {}
    for code in (0, 1, 2, 4, 8, 16, 32, 48, 64, 80, 96, 112):
        currents[(code, 8, 1)] = (code - 64) * unit
    currents[(64, 127, 1)] = currents[(64, 8, 1)] + span
    currents[(64, 27, 1)] = 0.0
    for code in (28, 100):
        nominal = (code - 64) * unit
        currents[(code, 27, 1)] = nominal
        currents[(code, 27, 0)] = nominal * (1 - 0.01 / 1.8) - trim_share
        currents[(code, 27, 2)] = nominal * (1 + 0.01 / 1.8) + trim_share + (error if code == 100 else 0.0)
        currents[(code, 27, 3)] = nominal - trim_share
        currents[(code, 27, 4)] = nominal + trim_share
    return point_lines(currents)


# ----------------------------------------------------------------------------
# Weights and steps
# ----------------------------------------------------------------------------

def test_weights_from_known_currents():
    currents = {0: -1000.0, 1: -999.0, 2: -998.0, 4: -996.0, 8: -992.0,
                16: -984.0, 32: -967.0, 48: -952.0, 64: -936.0, 80: -918.0, 96: -902.0, 112: -888.0}
    bits, segments = dac_steps.coarse_weights(currents)
    assert bits.tolist() == [1.0, 2.0, 4.0, 8.0]
    assert segments.tolist() == [16.0, 17.0, 15.0, 16.0, 18.0, 16.0, 14.0]


def test_steps_at_the_carries_take_each_segment_once():
    bits = np.array([1.0, 2.0, 4.0, 8.0])
    segments = np.array([16.0, 17.0, 15.0, 16.0, 18.0, 16.0, 14.0])
    steps = dac_steps.coarse_steps(bits, segments)
    assert steps.size == 127
    assert steps[[15, 31, 47, 63, 79, 95, 111]].tolist() == [1.0, 2.0, 0.0, 1.0, 3.0, 1.0, -1.0]
    assert steps[[0, 1, 2, 3, 6, 7, 8, 14]].tolist() == [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]


def test_steps_inside_a_segment_from_unequal_bits():
    steps = dac_steps.coarse_steps(np.array([1.0, 2.5, 4.0, 8.0]), np.full(7, 16.0))
    assert steps[[16, 17, 18, 19, 22, 23, 24, 31]].tolist() == [1.0, 1.5, 1.0, 0.5, 1.0, 0.5, 1.0, 0.5]


def test_step_figures_known_answer():
    steps = np.full(127, 16 * NANO)
    steps[40] = 20 * NANO
    result = dac_steps.step_figures(steps, 50 * NANO)
    assert result["coarse_over_fine"] == pytest.approx(0.4, rel=1e-9)
    assert result["coarse_dnl_lsb"] == pytest.approx(0.247544, rel=1e-5)
    assert result["coarse_step_na"] == pytest.approx(16.031496, rel=1e-6)
    assert result["fine_span_coarse_steps"] == pytest.approx(3.118861, rel=1e-6)


def test_step_figures_takes_the_largest_in_both_orders():
    for place in (3, 120):
        steps = np.full(127, 16 * NANO)
        steps[place] = 24 * NANO
        steps[127 - place] = 20 * NANO
        assert dac_steps.step_figures(steps, 40 * NANO)["coarse_over_fine"] == pytest.approx(0.6, rel=1e-9)


def test_step_figures_reject_a_swapped_sign():
    steps = np.full(127, 16 * NANO)
    with pytest.raises(measure.MeasureError):
        dac_steps.step_figures(-steps, 50 * NANO)
    with pytest.raises(measure.MeasureError):
        dac_steps.step_figures(steps, -50 * NANO)


# ----------------------------------------------------------------------------
# Supply move
# ----------------------------------------------------------------------------

def test_supply_move_leaves_the_ratiometric_share_out():
    nominal = 0.5e-6
    assert dac_steps.supply_move(nominal, nominal * (1 - 0.01 / 1.8), nominal * (1 + 0.01 / 1.8), 1.8) \
        == pytest.approx(0.0, abs=1e-12)


def test_supply_move_known_answer_in_both_directions():
    nominal = -0.5e-6
    low, high = nominal * (1 - 0.01 / 1.7), nominal * (1 + 0.01 / 1.7)
    assert dac_steps.supply_move(nominal, low - 0.2 * NANO, high + 0.1 * NANO, 1.7) == pytest.approx(5.0e-6, rel=1e-6)
    assert dac_steps.supply_move(nominal, low + 0.1 * NANO, high - 0.2 * NANO, 1.7) == pytest.approx(5.0e-6, rel=1e-6)


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def test_known_log():
    result = dac_steps.figures_from(dac_steps.points(ideal_log(error=0.3 * NANO, trim_share=0.1 * NANO)), 1.8)
    assert result["coarse_over_fine"] == pytest.approx(0.32, rel=1e-6)
    assert result["coarse_dnl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["fine_span_coarse_steps"] == pytest.approx(3.125, rel=1e-6)
    assert result["supply_move_uv"] == pytest.approx(7.5, rel=1e-4)
    assert result["supply_move_28_uv"] == pytest.approx(0.0, abs=1e-4)
    assert result["supply_move_total_uv"] == pytest.approx(10.0, rel=1e-4)


def test_dac_supply_move_known_answer():
    coarse = -0.5e-6
    moved = (coarse * (1 - 0.01 / 1.8) + 0.4 * NANO, coarse * (1 + 0.01 / 1.8) + 0.1 * NANO)
    currents_only = (coarse + 0.2 * NANO, coarse)
    assert dac_steps.dac_supply_move(moved, currents_only, coarse, 1.8) == pytest.approx(5.0e-6, rel=1e-6)


def test_main_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("noise before\n" + ideal_log() + "\nunsolved = 0\n")
    assert dac_steps.main([str(log), "--vdd", "1.8"]) == 0
    printed = figures.parse(capsys.readouterr().out)
    assert printed["coarse_over_fine"] == pytest.approx(0.32, rel=1e-5)


def test_failed_point_fails():
    text = ideal_log().replace("dac_point 48 8 1", "dac_point 48 8 1 failed\n#", 1)
    with pytest.raises(measure.MeasureError):
        dac_steps.points(text)


def test_missing_point_fails():
    text = "\n".join(line for line in ideal_log().splitlines() if not line.startswith("dac_point 100 27 3"))
    with pytest.raises(measure.MeasureError):
        dac_steps.figures_from(dac_steps.points(text), 1.8)


def test_repeated_point_fails():
    text = ideal_log()
    with pytest.raises(measure.MeasureError):
        dac_steps.points(text + "\n" + text.splitlines()[0])


def test_empty_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector\n")
    assert dac_steps.main([str(log), "--vdd", "1.8"]) == 1
    assert dac_steps.main([str(tmp_path / "absent.log"), "--vdd", "1.8"]) == 1
