# ============================================================================
# test_stability.py
# Integrating state of the stability bench
# ============================================================================

import pytest

from rembric import figures, measure, post
from test_benches import write_loop

AMPLIFIERS = {"amp_a_v": 0.6, "amp_b_v": 1.2, "gate_a_v": 0.5, "gate_b_v": 0.5}


@pytest.fixture
def loops(tmp_path):
    for loop in post.LOOPS:
        write_loop(tmp_path, loop, 100.0, 1e6)
    return tmp_path


def test_integrating_state_passes(loops, capsys):
    post.stability({**AMPLIFIERS, "integrating_rst_v": 0.001, "integrating_intg_v": 1.69}, 1.7, loops)
    printed = figures.parse(capsys.readouterr().out)
    assert printed["integrator_pm_deg"] == pytest.approx(51.8, abs=0.5)


def test_hold_state_fails(loops):
    # intg at 0 V, as a control level read from an AC plot gives
    with pytest.raises(measure.MeasureError):
        post.stability({**AMPLIFIERS, "integrating_rst_v": 0.0, "integrating_intg_v": 0.0}, 1.8, loops)


def test_reset_closed_fails(loops):
    with pytest.raises(measure.MeasureError):
        post.stability({**AMPLIFIERS, "integrating_rst_v": 1.8, "integrating_intg_v": 1.8}, 1.8, loops)


def test_intg_below_a_high_supply_fails(loops):
    # 1.8 V of intg is short of a 1.95 V supply's logic high
    with pytest.raises(measure.MeasureError):
        post.stability({**AMPLIFIERS, "integrating_rst_v": 0.0, "integrating_intg_v": 1.7}, 1.95, loops)


def test_missing_control_levels_fail(loops):
    with pytest.raises(figures.FigureError):
        post.stability(dict(AMPLIFIERS), 1.8, loops)
