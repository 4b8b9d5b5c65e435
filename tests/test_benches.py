# ============================================================================
# test_benches.py
# Post-processing of stability, start-up, supply-step and chain benches
# ============================================================================


import numpy as np
import pytest

from rembric import chain, figures, measure, post

# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------


def startup_values(reference=1.0, bias=1.0):
    return {
        "intended_reference_v": 0.45, "settled_reference_v": 0.45, "ramped_reference_v": 0.45 * reference,
        "intended_bias_v": 0.087, "settled_bias_v": 0.087, "ramped_bias_v": 0.087 * bias,
        "ramped_supply_a": -187e-6, "settled_supply_a": -235e-6,
    }


def test_startup_picks_the_ratio_farthest_from_one(capsys):
    post.startup(startup_values(reference=0.9, bias=1.05), 1.8)
    assert figures.parse(capsys.readouterr().out)["bias_ratio"] == pytest.approx(0.9)
    post.startup(startup_values(reference=1.05, bias=0.9), 1.8)
    assert figures.parse(capsys.readouterr().out)["bias_ratio"] == pytest.approx(0.9)


def test_startup_of_a_dead_circuit_fails():
    values = startup_values(reference=1.0, bias=1.0)
    values["settled_bias_v"] = values["intended_bias_v"] = 1e-6
    with pytest.raises(measure.MeasureError):
        post.startup(values, 1.8)


def test_startup_missing_figure_fails():
    values = startup_values()
    del values["ramped_bias_v"]
    with pytest.raises(figures.FigureError):
        post.startup(values, 1.8)


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------


INTEGRATING = {"integrating_rst_v": 0.0, "integrating_intg_v": 1.8}


def write_loop(folder, loop, first, second):
    frequency = np.logspace(0, 9, 361)
    s = 2j * np.pi * frequency
    gain = 1e4 / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    source, load = 1e3, 1e9
    load_v = -1 / (1 + gain + source / load)
    driver_v = 1 + load_v
    node = 1 / (1 / load + (gain + 1) / source)
    probe_i = (-gain * node - node) / source
    voltages = np.column_stack([frequency, driver_v.real, driver_v.imag, frequency, load_v.real, load_v.imag])
    currents = np.column_stack([frequency, probe_i.real, probe_i.imag])
    np.savetxt(folder / f"loop_{loop}_v.txt", voltages)
    np.savetxt(folder / f"loop_{loop}_i.txt", currents)


def test_stability_known_margins(tmp_path, capsys):
    for loop in post.LOOPS:
        write_loop(tmp_path, loop, 100.0, 1e12 if loop == "gm_a" else 1e6)
    found = {"amp_a_v": 0.6, "amp_b_v": 1.45, "gate_a_v": 0.5, "gate_b_v": 0.45, **INTEGRATING}
    post.stability(found, 1.8, tmp_path)
    printed = figures.parse(capsys.readouterr().out)
    assert printed["gm_a_pm_deg"] == pytest.approx(90.0, abs=0.5)
    assert printed["gm_b_pm_deg"] == pytest.approx(51.8, abs=0.5)
    assert printed["amp_margin_v"] == pytest.approx(0.05)
    assert printed["gate_min_v"] == pytest.approx(0.45)


def test_stability_output_margin_in_both_orders(tmp_path, capsys):
    for loop in post.LOOPS:
        write_loop(tmp_path, loop, 100.0, 1e6)
    post.stability({"amp_a_v": 0.45, "amp_b_v": 0.9, "gate_a_v": 0.5, "gate_b_v": 0.5, **INTEGRATING}, 1.8, tmp_path)
    first = figures.parse(capsys.readouterr().out)["amp_margin_v"]
    post.stability({"amp_a_v": 0.9, "amp_b_v": 0.45, "gate_a_v": 0.5, "gate_b_v": 0.5, **INTEGRATING}, 1.8, tmp_path)
    second = figures.parse(capsys.readouterr().out)["amp_margin_v"]
    assert first == second == pytest.approx(0.05)


def test_stability_output_ceiling_follows_the_supply(tmp_path, capsys):
    for loop in post.LOOPS:
        write_loop(tmp_path, loop, 100.0, 1e6)
    post.stability({"amp_a_v": 1.6, "amp_b_v": 0.9, "gate_a_v": 0.5, "gate_b_v": 0.5, **INTEGRATING}, 1.95, tmp_path)
    assert figures.parse(capsys.readouterr().out)["amp_margin_v"] == pytest.approx(0.05)


def test_stability_missing_loop_fails(tmp_path):
    for loop in post.LOOPS:
        write_loop(tmp_path, loop, 100.0, 1e6)
    (tmp_path / "loop_reference_i.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.stability({"amp_a_v": 0.6, "amp_b_v": 0.6, "gate_a_v": 0.5, "gate_b_v": 0.5, **INTEGRATING}, 1.8, tmp_path)


def test_stability_garbled_loop_fails(tmp_path):
    for loop in post.LOOPS:
        write_loop(tmp_path, loop, 100.0, 1e6)
    (tmp_path / "loop_gm_b_v.txt").write_text("1 2 3\nnot numbers\n")
    with pytest.raises(measure.MeasureError):
        post.stability({"amp_a_v": 0.6, "amp_b_v": 0.6, "gate_a_v": 0.5, "gate_b_v": 0.5, **INTEGRATING}, 1.8, tmp_path)


# ----------------------------------------------------------------------------
# Supply step
# ----------------------------------------------------------------------------


def supply_step_values(low, high):
    gain, level = 47.6, 0.9
    values = {"step_mv": 1.0}
    for point, offset in (("nominal", 10e-6), ("low", low), ("high", high)):
        values[f"level_{point}_v"] = level
        values[f"hold_{point}_v"] = level + gain * offset
    values["level_step_v"] = level
    values["hold_step_v"] = level + gain * (high + 1e-3)
    return values


def test_supply_step_worst_in_both_orders(capsys):
    post.supply_step(supply_step_values(-80e-6, 30e-6), 1.8)
    first = figures.parse(capsys.readouterr().out)
    post.supply_step(supply_step_values(30e-6, -80e-6), 1.8)
    second = figures.parse(capsys.readouterr().out)
    assert first["residual_uv"] == second["residual_uv"] == pytest.approx(80.0, rel=1e-6)
    assert first["shift_uv"] == pytest.approx(90.0, rel=1e-6)
    assert first["residual_low_uv"] == pytest.approx(-80.0, rel=1e-6)


def test_supply_step_divides_by_the_measured_gain(capsys):
    # 38.0 V/V and a different reset level at each point: nominal +12 uV,
    # vdd - 10 mV -25 uV, vdd + 10 mV +41 uV, then 1 mV more at vdd + 10 mV.
    # A nominal 47.6 V/V would read 32.7 uV at the high point.
    values = {
        "step_mv": 1.0,
        "level_nominal_v": 0.9003, "hold_nominal_v": 0.900756,
        "level_low_v": 0.8991, "hold_low_v": 0.89815,
        "level_high_v": 0.9012, "hold_high_v": 0.902758,
        "level_step_v": 0.9012, "hold_step_v": 0.940758,
    }
    post.supply_step(values, 1.8)
    found = figures.parse(capsys.readouterr().out)
    assert found["residual_nominal_uv"] == pytest.approx(12.0, abs=0.01)
    assert found["residual_low_uv"] == pytest.approx(-25.0, abs=0.01)
    assert found["residual_high_uv"] == pytest.approx(41.0, abs=0.01)
    assert found["residual_uv"] == pytest.approx(41.0, abs=0.01)
    assert found["shift_uv"] == pytest.approx(37.0, abs=0.01)


def test_supply_step_missing_figure_fails():
    values = supply_step_values(0.0, 0.0)
    del values["hold_low_v"]
    with pytest.raises(figures.FigureError):
        post.supply_step(values, 1.8)


# ----------------------------------------------------------------------------
# Chain: trim, linearity, noise
# ----------------------------------------------------------------------------

GM = 28e-6


def write_fine(folder, currents):
    codes = np.arange(chain.FINE_CODES)
    np.savetxt(folder / "fine.txt", np.column_stack([codes, currents]))


def write_chain(folder, offset_mv=20.0, step=0.5e-9, null_pos=35e-3, null_neg=-37e-3):
    np.savetxt(folder / "gm.txt", np.column_stack([[-0.5e-3, 0.0, 0.5e-3], [GM * 0.5e-3, 0.0, -GM * 0.5e-3]]))
    if offset_mv != 0:
        write_fine(folder, step * (np.arange(chain.FINE_CODES) - 64))
        return
    for end, null in ((127, null_pos), (0, null_neg)):
        low, high = (total - offset_mv * 1e-3 for total in chain.COVERAGE_TOTALS[end])
        signals = np.arange(low, high + chain.COVERAGE_STEP / 2, chain.COVERAGE_STEP)
        totals = signals + offset_mv * 1e-3
        np.savetxt(folder / f"coarse{end}.txt", np.column_stack([signals, -GM * (totals - null)]))


def test_trim_known_answer(tmp_path):
    write_chain(tmp_path)
    result = chain.trim_figures(tmp_path, 20.0)
    assert result["gm_us"] == pytest.approx(28.0, rel=1e-6)
    assert result["fine_step_uv"] == pytest.approx(17.857143, rel=1e-6)
    # 127 steps of 0.5 nA over 28 uS
    assert result["fine_span_uv"] == pytest.approx(2267.857, rel=1e-6)
    assert "coverage_mv" not in result


def test_trim_coverage_known_answer(tmp_path):
    write_chain(tmp_path, offset_mv=0.0)
    result = chain.trim_figures(tmp_path, 0.0)
    assert result["coverage_pos_mv"] == pytest.approx(35.0, rel=1e-6)
    assert result["coverage_neg_mv"] == pytest.approx(37.0, rel=1e-6)
    assert result["coverage_mv"] == pytest.approx(35.0, rel=1e-6)
    assert "fine_step_uv" not in result


def test_trim_coverage_picks_the_smaller_in_both_orders(tmp_path):
    write_chain(tmp_path, offset_mv=0.0, null_pos=37e-3, null_neg=-35e-3)
    assert chain.trim_figures(tmp_path, 0.0)["coverage_mv"] == pytest.approx(35.0, rel=1e-6)


def test_trim_fine_step_is_the_largest_magnitude(tmp_path):
    write_chain(tmp_path)
    currents = 0.5e-9 * (np.arange(chain.FINE_CODES) - 64)
    currents[80:] -= 1.6e-9
    write_fine(tmp_path, currents)
    result = chain.trim_figures(tmp_path, 20.0)
    assert result["fine_step_uv"] == pytest.approx(39.285714, rel=1e-6)
    assert result["fine_step_min_uv"] == pytest.approx(-39.285714, rel=1e-6)


def test_trim_fine_step_takes_the_largest_carry_in_both_orders(tmp_path):
    write_chain(tmp_path)
    for first, second in ((16, 104), (104, 16)):
        currents = 0.5e-9 * (np.arange(chain.FINE_CODES) - 64)
        currents[first:] += 0.2e-9
        currents[second:] += 0.1e-9
        write_fine(tmp_path, currents)
        assert chain.trim_figures(tmp_path, 20.0)["fine_step_uv"] == pytest.approx(25.0, rel=1e-6)


def test_trim_at_zero_offset_reads_coverage_only(tmp_path):
    write_chain(tmp_path, offset_mv=0.0)
    result = chain.trim_figures(tmp_path, 0.0)
    assert "fine_step_uv" not in result and result["coverage_mv"] == pytest.approx(35.0, rel=1e-6)


def test_trim_short_fine_sweep_fails(tmp_path):
    write_chain(tmp_path)
    np.savetxt(tmp_path / "fine.txt", np.column_stack([np.arange(100), np.zeros(100)]))
    with pytest.raises(measure.MeasureError):
        chain.trim_figures(tmp_path, 20.0)


def test_trim_missing_fine_sweep_fails(tmp_path):
    write_chain(tmp_path)
    (tmp_path / "fine.txt").unlink()
    with pytest.raises(measure.MeasureError):
        chain.trim_figures(tmp_path, 20.0)


def test_trim_wrong_gm_sign_fails(tmp_path):
    write_chain(tmp_path)
    np.savetxt(tmp_path / "gm.txt", np.column_stack([[-0.5e-3, 0.0, 0.5e-3], [-1e-8, 0.0, 1e-8]]))
    with pytest.raises(measure.MeasureError):
        chain.trim_figures(tmp_path, 20.0)


def test_trim_holds_the_coarse_code_for_the_offset():
    assert chain.held_coarse(20.0) == 100
    assert chain.held_coarse(-20.0) == 28
    assert chain.held_coarse(45.0) == 127
    assert "alter vcoarse_code dc = 28" in chain.control("trim", -20.0)
    assert "dc vfine_code" not in chain.control("trim", 0.0)


def test_linearity_known_bow(tmp_path):
    inputs = chain.LINEARITY_POINTS
    np.savetxt(tmp_path / "linear.txt", np.column_stack([inputs, -GM * inputs * (1 + 10 * inputs)]))
    expected = measure.nonlinearity(inputs, -GM * inputs * (1 + 10 * inputs))
    assert chain.linearity_figures(tmp_path)["nonlinearity_pct"] == pytest.approx(expected)
    assert expected > 0.5


def write_noise(folder, start=1e-3, per_decade=20, window_corner=1e3):
    decades = round(np.log10(1e7 / start))
    frequency = np.logspace(np.log10(start), 7, decades * per_decade + 1)
    density = np.sqrt((100e-9) ** 2 * (1 + window_corner / frequency))
    np.savetxt(folder / "input_noise.txt", np.column_stack([frequency, density]))


def test_noise_known_answer_from_each_edge(tmp_path):
    # 100 nV/rtHz white with a 1 kHz flicker corner over a 10 us window. The
    # white share is 100 nV / sqrt(2 x 10 us) = 22.36 uV. The flicker share
    # from an edge f1 is (100 nV)^2 x 1 kHz x (ln(1 / (f1 T)) - 0.9151), the
    # constant being the integral of (sinc^2(x) - [x < 1]) / x taken apart on
    # a fine linear grid: 13.23 uV from 1 mHz, 11.36 from 0.1 Hz, 10.29 from 1 Hz.
    write_noise(tmp_path)
    result = chain.noise_figures(tmp_path)
    assert result["white_density_nv"] == pytest.approx(100.0, rel=0.01)
    assert result["white_noise_uv"] == pytest.approx(22.36, rel=0.01)
    assert result["input_noise_uv"] == pytest.approx(25.98, rel=0.01)
    assert result["input_noise_from_0p1hz_uv"] == pytest.approx(25.08, rel=0.01)
    assert result["input_noise_from_1hz_uv"] == pytest.approx(24.62, rel=0.01)
    assert result["flicker_noise_uv"] == pytest.approx(13.23, rel=0.03)


def test_noise_window_slip_is_seen(tmp_path, monkeypatch):
    # A 20 us window in place of 10 us reads 20.4 uV, which the known answer refuses.
    write_noise(tmp_path)
    monkeypatch.setattr(chain, "WINDOW", 20e-6)
    assert chain.noise_figures(tmp_path)["input_noise_uv"] != pytest.approx(25.98, rel=0.01)


def test_noise_from_1hz_only_fails(tmp_path):
    write_noise(tmp_path, start=1.0)
    with pytest.raises(measure.MeasureError):
        chain.noise_figures(tmp_path)


def test_noise_with_too_few_points_fails(tmp_path):
    write_noise(tmp_path, per_decade=5)
    with pytest.raises(measure.MeasureError):
        chain.noise_figures(tmp_path)


def test_noise_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        chain.noise_figures(tmp_path)
