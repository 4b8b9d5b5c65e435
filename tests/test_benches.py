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


def noise_grid(start=1e-3, stop=1e7, per_decade=20):
    decades = round(np.log10(stop / start))
    return np.logspace(np.log10(start), np.log10(stop), decades * per_decade + 1)


def write_noise(folder, start=1e-3, per_decade=20, window_corner=1e3, chain_pole=None):
    """100 nV/rtHz white with a flicker corner, as the chain's input noise.

    With chain_pole the run also holds the output noise, and the input noise
    then rises above the pole as the chain's own gain falls.
    """
    frequency = noise_grid(start, per_decade=per_decade)
    density = np.sqrt((100e-9) ** 2 * (1 + window_corner / frequency))
    if chain_pole is None:
        np.savetxt(folder / "input_noise.txt", np.column_stack([frequency, density]))
        return
    gain = GM / np.sqrt(1 + (frequency / chain_pole) ** 2)
    output = density * GM
    np.savetxt(folder / "input_noise.txt", np.column_stack([frequency, output / gain, frequency, output]))


CAPACITANCE = 8e-12
BLOCK_GM = 40e-6


def write_blocks(folder, integrator_density=50e-9, integrator_pole=1e6, comparator_density=1e-6,
                 comparator_pole=30e6, preamp_gain=40.0):
    """Single-pole output noise of each block. The integrator's transfer is
    that of CAPACITANCE, the comparator's a flat preamp gain."""
    frequency = noise_grid(stop=chain.BLOCK_NOISE_STOP)
    output = integrator_density / np.sqrt(1 + (frequency / integrator_pole) ** 2)
    transimpedance = 1 / (2 * np.pi * frequency * CAPACITANCE)
    np.savetxt(folder / "integrator_noise.txt",
               np.column_stack([frequency, output, frequency, output / transimpedance]))
    output = comparator_density / np.sqrt(1 + (frequency / comparator_pole) ** 2)
    np.savetxt(folder / "comparator_noise.txt",
               np.column_stack([frequency, output, frequency, output / preamp_gain]))


def test_block_noise_known_answers(tmp_path):
    # A single pole of density e at f_p gives a difference of samples far
    # apart of e sqrt(pi f_p): 88.62 uV at vout for the integrator. The gain
    # over 10 cycles is 40 uS x 10 us / 8 pF = 50, so 1.772 uV at the input,
    # and over 4 cycles 20, so 4.431 uV. The comparator's pole at 30 MHz
    # is cut at 1 GHz, so it leaves e sqrt(2 f_p atan(1 GHz / f_p)) = 9.615 mV
    # at its latch, 240.4 uV at its input over a preamp gain of 40, 4.808 uV
    # at the bridge over 10 cycles and 12.02 uV over 4.
    write_blocks(tmp_path)
    assert chain.integrator_capacitance(tmp_path) == pytest.approx(CAPACITANCE, rel=1e-3)
    assert chain.integrator_window_noise(tmp_path, 10, BLOCK_GM) == pytest.approx(1.772e-6, rel=5e-3)
    assert chain.integrator_window_noise(tmp_path, 4, BLOCK_GM) == pytest.approx(4.431e-6, rel=5e-3)
    assert chain.comparator_window_noise(tmp_path, 10, BLOCK_GM) == pytest.approx(4.808e-6, rel=3e-3)
    assert chain.comparator_window_noise(tmp_path, 4, BLOCK_GM) == pytest.approx(12.02e-6, rel=3e-3)


def test_block_noise_sees_the_interval(tmp_path):
    # A pole at 10 kHz leaves 1 - exp(-2 pi f_p (N + 1) us) of the far-apart
    # power, 0.2696 over 4 cycles and 0.4995 over 10, so the two windows
    # differ by a factor of 1.36 at the latch.
    write_blocks(tmp_path, comparator_pole=1e4)
    far = 1e-6 * np.sqrt(np.pi * 1e4)
    for cycles, share in ((4, 1 - np.exp(-2 * np.pi * 1e4 * 5e-6)), (10, 1 - np.exp(-2 * np.pi * 1e4 * 11e-6))):
        expected = far * np.sqrt(share) / 40
        assert chain.block_output_noise(tmp_path, "comparator", cycles) / 40 == pytest.approx(expected, rel=5e-3)


def test_block_noise_missing_or_short_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        chain.integrator_window_noise(tmp_path, 10, BLOCK_GM)
    write_blocks(tmp_path)
    values = np.loadtxt(tmp_path / "comparator_noise.txt")
    np.savetxt(tmp_path / "comparator_noise.txt", values[values[:, 0] <= 1e7])
    with pytest.raises(measure.MeasureError):
        chain.comparator_window_noise(tmp_path, 10, BLOCK_GM)
    np.savetxt(tmp_path / "comparator_noise.txt", values[:, :2])
    with pytest.raises(measure.MeasureError):
        chain.comparator_window_noise(tmp_path, 10, BLOCK_GM)


# The chain's known answers: 100 nV/rtHz white with a 1 kHz flicker corner
# over a 10 us window. The white share is 100 nV / sqrt(2 x 10 us) = 22.36 uV.
# The flicker share from an edge f1 is (100 nV)^2 x 1 kHz x (ln(1 / (f1 T)) -
# 0.9151), the constant being the integral of (sinc^2(x) - [x < 1]) / x taken
# apart on a fine linear grid: 13.23 uV from 1 mHz, 11.36 from 0.1 Hz, 10.29
# from 1 Hz, for 25.98, 25.08 and 24.62 uV. Below 1 kHz, where sinc^2 is
# within 4e-4 of one, the share is 100 nV x sqrt(1 kHz x (1 + ln 1e6)) =
# 12.17 uV, and above it the rest of 25.98 uV, 22.95 uV. The blocks of
# write_blocks, measured through the chain's GM, add 88.62 uV / (28 x 10 / 8)
# = 2.532 uV and 240.4 uV / 35 = 6.869 uV.
CHAIN_TOTALS = {"input_noise_uv": 25.98, "input_noise_from_0p1hz_uv": 25.08, "input_noise_from_1hz_uv": 24.62}
BLOCKS = (2.532, 6.869)


def test_noise_known_answer_from_each_edge(tmp_path):
    write_noise(tmp_path)
    write_blocks(tmp_path)
    result = chain.noise_figures(tmp_path, GM)
    for name, chain_share in CHAIN_TOTALS.items():
        assert result[name] == pytest.approx(np.hypot(chain_share, np.hypot(*BLOCKS)), rel=0.01)
    assert result["input_noise_chain_uv"] == pytest.approx(25.98, rel=0.01)
    assert result["input_noise_white_density_nv"] == pytest.approx(100.0, rel=0.01)
    assert result["input_noise_white_uv"] == pytest.approx(22.36, rel=0.01)
    assert result["input_noise_flicker_uv"] == pytest.approx(13.23, rel=0.03)
    assert result["input_noise_below_1khz_uv"] == pytest.approx(12.17, rel=0.01)
    assert result["input_noise_above_1khz_uv"] == pytest.approx(22.95, rel=0.01)
    assert result["input_noise_integrator_uv"] == pytest.approx(BLOCKS[0], rel=0.01)
    assert result["input_noise_comparator_uv"] == pytest.approx(BLOCKS[1], rel=0.01)


def test_noise_is_referred_by_the_chains_dc_gain(tmp_path):
    # The chain's gain falls from 300 kHz, so ngspice's input noise rises
    # there. Referred by the gain at DC, the figure is the white answer again.
    write_noise(tmp_path, chain_pole=300e3)
    write_blocks(tmp_path)
    assert chain.noise_figures(tmp_path, GM)["input_noise_chain_uv"] == pytest.approx(25.98, rel=0.01)
    values = np.loadtxt(tmp_path / "input_noise.txt")
    pointwise = measure.window_noise(values[:, 0], values[:, 1], chain.WINDOW)
    assert pointwise > 1.2 * 25.98e-6


def test_noise_with_a_gain_that_moves_at_dc_fails(tmp_path):
    write_noise(tmp_path, chain_pole=300e3)
    values = np.loadtxt(tmp_path / "input_noise.txt")
    values[0, 3] *= 1.1
    np.savetxt(tmp_path / "input_noise.txt", values)
    with pytest.raises(measure.MeasureError):
        chain.noise_table(tmp_path)


def test_noise_window_slip_is_seen(tmp_path, monkeypatch):
    # A 20 us window in place of 10 us reads 20.4 uV, which the known answer refuses.
    write_noise(tmp_path)
    write_blocks(tmp_path)
    monkeypatch.setattr(chain, "WINDOW", 20e-6)
    assert chain.noise_figures(tmp_path, GM)["input_noise_chain_uv"] != pytest.approx(25.98, rel=0.01)


def test_noise_from_1hz_only_fails(tmp_path):
    write_noise(tmp_path, start=1.0)
    write_blocks(tmp_path)
    with pytest.raises(measure.MeasureError):
        chain.noise_figures(tmp_path, GM)


def test_noise_with_too_few_points_fails(tmp_path):
    write_noise(tmp_path, per_decade=5)
    write_blocks(tmp_path)
    with pytest.raises(measure.MeasureError):
        chain.noise_figures(tmp_path, GM)


def test_noise_missing_table_fails(tmp_path):
    write_blocks(tmp_path)
    with pytest.raises(measure.MeasureError):
        chain.noise_figures(tmp_path, GM)


def test_noise_without_block_runs_fails(tmp_path):
    write_noise(tmp_path)
    with pytest.raises(measure.MeasureError):
        chain.noise_figures(tmp_path, GM)



def test_block_noise_for_each_decision_window(tmp_path):
    write_blocks(tmp_path)
    found = chain.block_window_noise(tmp_path, BLOCK_GM)
    assert sorted(found) == [4, 10]
    assert found[4][0] == pytest.approx(4.431e-6, rel=5e-3)
    assert found[10][1] == pytest.approx(4.808e-6, rel=3e-3)
