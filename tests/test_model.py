# ============================================================================
# test_model.py
# Error-and-noise model on currents with known answers
# ============================================================================

import os

import numpy as np
import pytest

from rembric import figures, measure, model

NANO = 1e-9
GM = 28.6e-6


def ideal(offset_units, threshold_units=0.0, measure_units=0.0, noise_units=0.0):
    """32 fine units a coarse code and one a fine code, in nA."""
    codes = np.arange(model.CODES)
    return model.Readout(
        coarse_current=(offset_units + 32.0 * codes) * NANO,
        fine_current=1.0 * codes * NANO,
        transconductance=GM,
        threshold={model.COARSE_CYCLES: threshold_units * NANO, model.FINE_CYCLES: threshold_units * NANO},
        measure_current=measure_units * NANO,
        noise={model.COARSE_CYCLES: noise_units * NANO, model.FINE_CYCLES: noise_units * NANO},
    )


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_search_ends_on_the_nearest_fine_code():
    # -2724.8 + 32 x 85 = -4.8 nA at fine 8, so coarse 85; the fine code
    # then leaves f - 12.8 nA, nearest zero at 13 (+0.2 nA), where the
    # truncating search of the first circuit stopped at 12 (-0.8 nA).
    result = model.search(ideal(-2724.8))
    assert (result.coarse, result.fine, result.error) == (85, 13, False)
    assert 1e6 * result.residual == pytest.approx(-6.993, abs=1e-3)
    below = model.search(ideal(-2724.2))
    assert (below.coarse, below.fine) == (85, 12)
    assert 1e6 * below.residual == pytest.approx(6.993, abs=1e-3)


def test_coarse_search_holds_the_fine_code_at_eight():
    # With the fine code at 8, coarse 86 gives -2744.8 + 2752 = +7.2 nA and is
    # dropped; a hold of 0 would leave -0.8 nA and keep it.
    result = model.search(ideal(-2744.8))
    assert (result.coarse, result.fine) == (85, 33)


def test_a_threshold_moves_the_final_code():
    assert model.search(ideal(-2724.8, threshold_units=1.0)).fine == 14
    assert model.search(ideal(-2724.8, threshold_units=-1.0)).fine == 12


def test_fine_search_reaches_every_code_without_noise():
    # The offset runs over several coarse steps in 0.37 nA steps; the search
    # must leave at most half a fine unit, so its moves reach every code.
    for offset in np.arange(-2724.0, -2590.0, 0.37):
        result = model.search(ideal(offset))
        assert not result.error
        assert abs(result.residual) * GM <= 0.5 * NANO * (1 + 1e-9)


def test_residual_is_read_against_the_measure_current():
    plain = model.search(ideal(-2724.5))
    shifted = model.search(ideal(-2724.5, measure_units=0.25))
    assert 1e6 * (shifted.residual - plain.residual) == pytest.approx(0.25e-9 / GM * 1e6, rel=1e-9)


def test_range_ends_raise_cal_error():
    top = model.search(ideal(-1e6))
    bottom = model.search(ideal(+1e6))
    assert (top.coarse, top.fine, top.error) == (127, 127, True)
    assert (bottom.coarse, bottom.fine, bottom.error) == (0, 0, True)


def test_noisy_searches_repeat_with_their_seed():
    readout = ideal(-2724.8, noise_units=1.0)
    first, again = model.spread(readout, 50, seed=3), model.spread(readout, 50, seed=3)
    assert np.array_equal(first, again)
    assert np.std(first) > 0
    assert np.std(model.spread(ideal(-2724.8), 50, seed=3)) == 0


def test_common_noise_moves_the_code_and_the_reading_alike():
    # A draw common to every decision and the reading shifts the code, but
    # the reading sees the same draw, so it stays within half a fine step.
    common = model.replace(ideal(-2724.8), common=20 * NANO)
    residuals = model.spread(common, 400, seed=5)
    assert np.max(np.abs(residuals)) <= 0.5 * NANO / GM * (1 + 1e-9)
    fresh = model.spread(ideal(-2724.8, noise_units=20.0), 400, seed=5)
    assert np.max(np.abs(fresh)) > 2 * NANO / GM


def test_share_above_a_limit():
    assert model.share_above([1e-6, -60e-6, 49e-6, 51e-6], 50e-6) == pytest.approx(50.0)
    assert model.share_above([51e-6, 49e-6, -60e-6, 1e-6], 50e-6) == pytest.approx(50.0)
    with pytest.raises(measure.MeasureError):
        model.share_above([], 50e-6)
    with pytest.raises(measure.MeasureError):
        model.share_above([1e-6, np.nan], 50e-6)


# ----------------------------------------------------------------------------
# Offset range
# ----------------------------------------------------------------------------

def test_range_shifts_the_base_and_scales_the_fine_currents():
    readout = ideal(0.0)
    offsets = np.array([-0.02, 0.0, 0.02])
    base = np.array([10.0, 0.0, -10.0]) * NANO
    span = np.array([0.9, 1.0, 1.1]) * 127 * NANO
    ranged = model.Range(readout, offsets, base, offsets, span)
    shifted = ranged.at(0.01)
    # base moves by -5 nA and the fine step becomes 1.05 nA
    assert shifted.current(0, model.FINE_HOLD) == pytest.approx(-5 * NANO)
    assert shifted.current(0, 28) - shifted.current(0, 8) == pytest.approx(21.0 * NANO)
    current = ranged.current(np.array([0.01, -0.01]))
    assert current(np.array([0, 0]), np.array([28, 28])) == pytest.approx(np.array([16.0, 24.0]) * NANO)


def test_noisy_range_calibrations_without_noise_match_the_sweep():
    readout = ideal(-2724.8)
    offsets = np.array([-0.02, 0.0, 0.02])
    ranged = model.Range(readout, offsets, np.array([10.0, 0.0, -10.0]) * NANO, offsets,
                         np.array([0.9, 1.0, 1.1]) * 127 * NANO)
    noisy = model.noisy_residuals(ranged, 200, seed=7, limit=0.02)
    assert np.max(np.abs(noisy)) <= 0.55 * NANO / GM


def test_worst_residual_takes_the_largest_magnitude_in_either_order():
    results = [model.Result(0, 0, False, value) for value in (1e-6, -3e-6, 2e-6)]
    assert model.worst_residual(np.array([-1.0, 0.0, 1.0]), results) == (3e-6, 0.0)
    reverse = list(reversed(results))
    assert model.worst_residual(np.array([1.0, 0.0, -1.0]), reverse) == (3e-6, 0.0)
    with pytest.raises(measure.MeasureError):
        model.worst_residual(np.array([]), [])


def test_agreement_subtracts_signed_residuals():
    assert model.agreement_error(3.6, -1.9) == pytest.approx(5.5)
    assert model.agreement_error(-1.9, 3.6) == pytest.approx(5.5)
    assert model.agreement_error(3.6, 1.9) == pytest.approx(1.7)


# ----------------------------------------------------------------------------
# Decision path
# ----------------------------------------------------------------------------

def decision_log(threshold_na=0.3, latch_offset=-0.05e-3, held_offset=0.02e-3, cycles=4, drop=None):
    """Bracket runs of a linear ramp of cycles us on 6 pF."""
    slope = cycles * 1e-6 / 6e-12
    lines = []
    for end, sink in (("low", -3e-9), ("high", 3e-9)):
        values = {"stored": 0.9, "latched": 0.9 + latch_offset + slope * sink,
                  "held": 0.9 + held_offset + slope * sink, "cmp": 1.8 if end == "high" else 0.0}
        lines += [f"coarse_{end}_{probe}_v = {value!r}" for probe, value in values.items()]
    lines.append(f"coarse_threshold_na = {threshold_na}")
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return figures.parse("\n".join(lines))


def test_decision_path_known_case():
    path = model.decision_path(decision_log(), "coarse", 4)
    # 0.3 nA drawn out of the summing node turns the decision, which is the
    # chain's current of -0.3 nA; 0.3 nA over 4 us on 6 pF is 0.2 mV.
    assert path.threshold == pytest.approx(-0.3e-9)
    assert path.comparator_offset == pytest.approx(-0.05e-3 + 0.2e-3)
    assert path.ramp_per_ampere == pytest.approx(4e-6 / 6e-12)
    # 0.02 mV of ramp with no current is undone by 0.03 nA into the node
    assert path.measure_current == pytest.approx(0.02e-3 * 6e-12 / 4e-6)


def test_decision_path_refuses_a_missing_figure_or_no_turn():
    with pytest.raises(figures.FigureError):
        model.decision_path(decision_log(drop="coarse_high_held_v"), "coarse", 4)
    with pytest.raises(figures.FigureError):
        model.decision_path(decision_log(drop="coarse_threshold_na"), "coarse", 4)
    stuck = decision_log()
    stuck["coarse_high_cmp_v"] = 0.0
    with pytest.raises(measure.MeasureError):
        model.decision_path(stuck, "coarse", 4)
    with pytest.raises(measure.MeasureError):
        model.decision_path(decision_log(threshold_na=3.0), "coarse", 4)


def test_decision_noise_of_white_noise(tmp_path):
    # A flat 100 nV/rtHz seen through sinc squared over T has 100 nV / sqrt(2 T)
    # in all; below 1 kHz the weight is 1, so 100 nV x sqrt(1000 Hz) = 3.16 uV
    # is common to the calibration, and the rest is new in each window.
    frequency = np.logspace(-3, 7, 201)
    np.savetxt(tmp_path / "input_noise.txt", np.column_stack([frequency, np.full_like(frequency, 100e-9)]))
    new, common = model.decision_noise(tmp_path, GM)
    assert common / GM == pytest.approx(3.162e-6, rel=2e-3)
    assert new[10] / GM == pytest.approx(np.sqrt(22.36e-6 ** 2 - 3.162e-6 ** 2), rel=2e-3)
    assert new[4] / GM == pytest.approx(np.sqrt(35.36e-6 ** 2 - 3.162e-6 ** 2), rel=5e-3)
    own, _ = model.decision_noise(tmp_path, GM, {4: 0.0, 10: 30e-6})
    assert own[10] / GM == pytest.approx(np.hypot(22.13e-6, 30e-6), rel=2e-3)
    assert own[4] == pytest.approx(new[4])


def test_decision_timing_follows_cal_fsm():
    starts, stop = model.decision_starts()
    assert starts == pytest.approx([1e-6, 9e-6, 17e-6])
    assert stop == pytest.approx(31e-6)
    controls = "\n".join(model.decision_controls(1.8))
    # coarse window from 3 to 7 us after its start, latch half a cycle into the hold
    assert "1.2e-05 0 1.2002e-05 1.8 1.6e-05 1.8" in controls
    assert "1.65e-05 0 1.6502e-05 1.8 1.75e-05 1.8" in controls


def test_code_tables_must_hold_every_code(tmp_path):
    np.savetxt(tmp_path / "fine.txt", np.column_stack([np.arange(127), np.zeros(127)]))
    with pytest.raises(measure.MeasureError):
        model.code_table(tmp_path, "fine")
    with pytest.raises(measure.MeasureError):
        model.code_table(tmp_path, "coarse")


def test_fine_currents_are_rebuilt_from_segments_and_binary_codes():
    codes = np.arange(model.CODES, dtype=float)
    exact = model.fine_currents(codes[::8] * NANO, codes[:8] * NANO, 127 * NANO)
    assert np.allclose(exact, codes * NANO, rtol=0, atol=1e-15)
    # a trim whose slope grows by 20 % over the codes: the binary steps of the
    # last segment are 1.2 nA, not the first segment's 1.0 nA
    bent = codes + 0.2 * codes ** 2 / 254
    rebuilt = model.fine_currents(bent[::8] * NANO, bent[:8] * NANO, bent[127] * NANO)
    assert np.max(np.abs(rebuilt - bent * NANO)) < 0.01 * NANO
    assert rebuilt[121] - rebuilt[120] == pytest.approx((bent[121] - bent[120]) * NANO, rel=0.01)
    with pytest.raises(measure.MeasureError):
        model.fine_currents(codes[::16] * NANO, codes[:8] * NANO, 127 * NANO)


def test_a_deck_whose_simulator_reports_an_error_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'fine_check_uv = 1'\necho 'Error: unknown subckt: fine_dac'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(model.decks.DeckError):
        model.decks.run(tmp_path, "broken", "title\n.end\n")
    fake.write_text("#!/bin/sh\necho 'fine_check_uv = 1'\n")
    assert "fine_check_uv" in model.decks.run(tmp_path, "clean", "title\n.end\n")


def test_the_model_chain_is_wired_as_the_readout_core():
    # The model's chain fixture repeats readout_core's signal chain without
    # the integrator and the comparator, so the two must not drift apart.
    def instances(path, names):
        found = {}
        for line in (model.ROOT / path).read_text().splitlines():
            words = line.split()
            if words and words[0] in names:
                found[words[0]] = ["0" if word == "vss" else word for word in words[1:]]
        return found

    names = {"xbias", "xreference", "xgm", "xtrim", "xfine", "xcoarse"}
    core = instances("spice/readout.spice", names)
    assert set(core) == names
    assert instances("bench/sum_fixture.spice", names) == core


# ----------------------------------------------------------------------------
# cal_fsm against the model
# ----------------------------------------------------------------------------

def test_cal_fsm_ends_on_the_model_codes(tmp_path):
    # Uneven DAC tables, so that the two searches must agree code by code;
    # one code changed on the model's side is one mismatch.
    rng = np.random.default_rng(4)
    codes = np.arange(model.CODES)
    readout = model.replace(ideal(-2048.0), coarse_current=(-2048.0 + 32.0 * codes + rng.normal(0, 0.3, 128)) * NANO,
                            fine_current=(codes + rng.normal(0, 0.1, 128)) * NANO,
                            threshold={model.COARSE_CYCLES: 0.2 * NANO, model.FINE_CYCLES: -0.1 * NANO})
    offsets = np.linspace(-0.02, 0.02, 41)
    ranged = model.Range(readout, offsets, -offsets / 0.02 * 1500 * NANO, offsets, (1 + 5 * offsets) * 127 * NANO)
    results = model.sweep_range(ranged, offsets)
    assert len({(r.coarse, r.fine) for r in results}) > 30
    assert model.rtl_mismatches(tmp_path, ranged, offsets, results) == 0
    results[7] = model.Result(results[7].coarse, results[7].fine + 1, results[7].error, results[7].residual)
    assert model.rtl_mismatches(tmp_path, ranged, offsets, results) == 1
