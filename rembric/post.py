# ============================================================================
# post.py
# Bench post-processing, run by signoff after each deck
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rembric import figures, measure

BITS = [f"bit{index}_v" for index in range(13, -1, -1)]


# ----------------------------------------------------------------------------
# calibrate
# ----------------------------------------------------------------------------

def calibration(found, supply):
    """Figures of one calibration and its two measurements, by name."""
    names = ["level_zero_v", "hold_zero_v", "level_step_v", "hold_step_v", "step_mv",
             "cal_start_s", "cal_done_s", "error_v", *BITS]
    values = dict(zip(names, figures.require(found, names)))
    offset, gain = measure.offset_and_gain(values["level_zero_v"], values["hold_zero_v"],
                                           values["level_step_v"], values["hold_step_v"],
                                           values["step_mv"] * 1e-3)
    code = measure.code_from_bits([values[name] for name in BITS], supply)
    return {
        "residual_uv":        abs(offset) * 1e6,
        "residual_signed_uv": offset * 1e6,
        "step_gain":          gain,
        "cycles":             measure.cycles(values["cal_start_s"], values["cal_done_s"], 1e-6),
        "coarse_code":        code >> 7,
        "fine_code":          code & 127,
        "cal_error":          float(values["error_v"] > 0.5 * supply),
    } | stored_error(found)


def stored_error(found):
    """Move of vout from the end of auto-zero to the ramp's start, only where
    the run measured both levels; a run with one of the two is refused."""
    levels = [name for name in ("stored_v", "ramp_start_v") if name in found]
    if not levels:
        return {}
    stored, ramp_start = figures.require(found, ["stored_v", "ramp_start_v"])
    return {"stored_error_mv": 1e3 * abs(ramp_start - stored)}


def calibrate(found, supply):
    for name, value in calibration(found, supply).items():
        figures.emit(name, value)


# ----------------------------------------------------------------------------
# stability
# ----------------------------------------------------------------------------

LOOPS = {"gm_a": "gm_a_pm_deg", "gm_b": "gm_b_pm_deg", "reference": "reference_pm_deg",
         "integrator": "integrator_pm_deg", "integrator_reset": "integrator_reset_pm_deg"}
# The folded-cascode op-amp keeps 60 dB of gain from 0.4 V to 0.3 V below its
# supply. The floor is higher than 0.25 V because its sinks are degenerated.
OUTPUT_FLOOR = 0.4
OUTPUT_HEADROOM = 0.3


def stability(found, supply, folder):
    # The integrating loop gain is the hold state's unless its operating point
    # had the reset open and the current steered into the summing node.
    reset, steer = figures.require(found, ["integrating_rst_v", "integrating_intg_v"])
    if not (reset < 0.1 * supply and steer > 0.9 * supply):
        raise measure.MeasureError(f"the integrating loop ran with rst at {reset:.3g} V and intg at {steer:.3g} V")

    for loop, figure in LOOPS.items():
        voltages = measure.table(folder / f"loop_{loop}_v.txt", 6)
        currents = measure.table(folder / f"loop_{loop}_i.txt", 3)
        if voltages.shape[0] != currents.shape[0]:
            raise measure.MeasureError(f"the two runs of loop {loop} differ in length")
        frequency = voltages[:, 0]
        gain = measure.loop_gain(voltages[:, 1] + 1j * voltages[:, 2], voltages[:, 4] + 1j * voltages[:, 5],
                                 currents[:, 1] + 1j * currents[:, 2])
        figures.emit(figure, measure.phase_margin(frequency, gain))
    amplifiers = dict(zip(("amp_a_v", "amp_b_v"), figures.require(found, ["amp_a_v", "amp_b_v"])))
    low, high = OUTPUT_FLOOR, supply - OUTPUT_HEADROOM
    figures.emit("amp_margin_v", min(min(volts - low, high - volts) for volts in amplifiers.values()))
    gates = figures.require(found, ["gate_a_v", "gate_b_v"])
    figures.emit("gate_min_v", min(gates))


# ----------------------------------------------------------------------------
# startup
# ----------------------------------------------------------------------------

def startup(found, supply):
    """Ratios of the beta multiplier's and the reference's currents, ramp over settled.

    Each current is read as the voltage across its own resistor. The supply
    current ratio is printed beside them and judges nothing, because an
    operating point can leave the comparator's latch balanced.
    """
    names = ["intended_reference_v", "ramped_reference_v", "settled_reference_v",
             "intended_bias_v", "ramped_bias_v", "settled_bias_v", "ramped_supply_a", "settled_supply_a"]
    values = dict(zip(names, figures.require(found, names)))
    # A self-biased circuit can also rest with no current, so the settled
    # point itself must carry current before a ratio means anything.
    if not values["settled_reference_v"] > 0.1 or not values["settled_bias_v"] > 0.01:
        raise measure.MeasureError("the intended operating point carries no bias current")
    for name in ("reference", "bias"):
        if abs(values[f"settled_{name}_v"] / values[f"intended_{name}_v"] - 1) > 0.01:
            raise measure.MeasureError(f"the {name} current drifted away from its operating point")
    ratios = {
        "reference_ratio": values["ramped_reference_v"] / values["settled_reference_v"],
        "bias_core_ratio": values["ramped_bias_v"] / values["settled_bias_v"],
    }
    for name, ratio in ratios.items():
        figures.emit(name, ratio)
    figures.emit("supply_ratio", values["ramped_supply_a"] / values["settled_supply_a"])
    farthest, _ = measure.worst({name: abs(ratio - 1) for name, ratio in ratios.items()}, lowest=False)
    figures.emit("bias_ratio", ratios[farthest])


# ----------------------------------------------------------------------------
# supply_step
# ----------------------------------------------------------------------------

def supply_step(found, supply):
    """Residual offset after the supply moves by -10 mV and +10 mV.

    The gain comes from the last measurement, at vdd + 10 mV with 1 mV more
    input, against the one before it at the same supply.
    """
    names = [f"{kind}_{point}_v" for point in ("nominal", "low", "high", "step") for kind in ("level", "hold")]
    values = dict(zip(names, figures.require(found, names + ["step_mv"])))
    step = figures.require(found, ["step_mv"])[0] * 1e-3
    _, gain = measure.offset_and_gain(values["level_high_v"], values["hold_high_v"],
                                      values["level_step_v"], values["hold_step_v"], step)
    residuals = {point: (values[f"hold_{point}_v"] - values[f"level_{point}_v"]) / gain
                 for point in ("nominal", "low", "high")}
    for point, residual in residuals.items():
        figures.emit(f"residual_{point}_uv", residual * 1e6)
    _, worst = measure.worst({point: abs(residuals[point]) for point in ("low", "high")}, lowest=False)
    figures.emit("residual_uv", worst * 1e6)
    figures.emit("shift_uv", 1e6 * max(abs(residuals["low"] - residuals["nominal"]),
                                       abs(residuals["high"] - residuals["nominal"])))


# ----------------------------------------------------------------------------
# gain
# ----------------------------------------------------------------------------

WINDOWS = range(1, 5)
GAIN_BITS = [f"gain_bit_v{index}" for index in range(19, 13, -1)]


def gain_trim(found, supply):
    """Gain at code 32 and after the trim, the trim's code, cycles and the
    comparator's input at its last latch.

    Windows 1 and 2 read -step/2 and +step/2 at code 32, windows 3 and 4 the
    same after the trim. Each ramp is its held end minus its own held reset
    level, as the ADC subtracts them.
    """
    names = [f"{kind}_{name}{window}" for window in WINDOWS for kind, name in
             (("ref", "s"), ("level", "v"), ("hold", "v"))]
    values = dict(zip(names, figures.require(found, names)))
    step, start, done, vout, reference = figures.require(
        found, ["step_mv", "gain_start_s", "gain_done_s", "threshold_vout_v", "threshold_ref_v"])
    starts = [values[f"ref_s{window}"] for window in WINDOWS]
    if not starts[0] < starts[1] < start < done < starts[2] < starts[3]:
        raise measure.MeasureError("the windows do not bracket the gain trim")

    def window_gain(low, high):
        _, found_gain = measure.offset_and_gain(values[f"level_v{low}"], values[f"hold_v{low}"],
                                                values[f"level_v{high}"], values[f"hold_v{high}"], step * 1e-3)
        return found_gain

    return {
        "gain":               window_gain(3, 4),
        "untrimmed_gain":     window_gain(1, 2),
        "gain_code":          measure.code_from_bits(figures.require(found, GAIN_BITS), supply),
        "trim_cycles":        measure.cycles(start, done, 1e-6),
        "threshold_input_mv": 1e3 * abs(vout - reference),
    }


def gain(found, supply):
    for name, value in gain_trim(found, supply).items():
        figures.emit(name, value)


# ----------------------------------------------------------------------------
# supply
# ----------------------------------------------------------------------------

def supply_current(found, supply):
    """Mean supply current over the measurement and over the calibration.

    The meter's current flows out of the supply's + node, so ngspice reports
    it negative; a positive mean means the readout fed the rail and is refused.
    """
    names = ["measure_supply_a", "calibrate_supply_a"]
    values = dict(zip(names, figures.require(found, names)))
    drawn = {}
    for name, current in values.items():
        if not current < 0:
            raise measure.MeasureError(f"{name} is {current:.4g} A, so no current was drawn")
        drawn[name] = -current * 1e6
    figures.emit("idd_ua", drawn["measure_supply_a"])
    figures.emit("idd_calibrate_ua", drawn["calibrate_supply_a"])
    _, most = measure.worst(drawn, lowest=False)
    figures.emit("idd_max_ua", most)


# ----------------------------------------------------------------------------
# linearity_sweep
# ----------------------------------------------------------------------------

SWEEP_BITS = [f"bit_v{index}" for index in range(13, -1, -1)]


def linearity_sweep(found, supply):
    """Nonlinearity of the held ramps of a calibrated readout over a signal staircase.

    Window n (from 1) sees signal_start_mv + (n - 1) signal_step_mv. Each ramp
    is its held end minus its own held reset level.
    """
    windows, start_mv, step_mv, error = figures.require(found, ["windows", "signal_start_mv", "signal_step_mv", "error_v"])
    if windows != int(windows) or windows < 3:
        raise measure.MeasureError(f"the sweep has {windows:g} windows")
    numbers = range(1, int(windows) + 1)
    starts = np.array(figures.require(found, [f"ref_s{number}" for number in numbers]))
    levels = np.array(figures.require(found, [f"level_v{number}" for number in numbers]))
    holds = np.array(figures.require(found, [f"hold_v{number}" for number in numbers]))
    if np.any(np.diff(starts) <= 0):
        raise measure.MeasureError("the windows do not follow one another")

    signals = 1e-3 * (start_mv + step_mv * np.arange(len(numbers)))
    ramps = holds - levels
    slope, intercept, deviation = measure.best_line(signals, ramps)
    if not slope > 0:
        raise measure.MeasureError(f"the gain came out as {slope:.4g}, not positive")
    worst = int(np.argmax(np.abs(deviation)))
    code = measure.code_from_bits(figures.require(found, SWEEP_BITS), supply)
    return {
        "nonlinearity_pct": measure.nonlinearity(signals, ramps),
        "sweep_gain":       slope,
        "deviation_uv":     1e6 * abs(deviation[worst]) / slope,
        "deviation_at_mv":  1e3 * signals[worst],
        "offset_uv":        1e6 * intercept / slope,
        "coarse_code":      code >> 7,
        "fine_code":        code & 127,
        "cal_error":        float(error > 0.5 * supply),
    }


def linearity_sweep_figures(found, supply):
    for name, value in linearity_sweep(found, supply).items():
        figures.emit(name, value)


BENCHES = {"calibrate": calibrate, "linearity_sweep": linearity_sweep_figures, "stability": stability, "startup": startup, "supply_step": supply_step,
           "gain": gain, "supply": supply_current}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rembric.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("log", nargs="?", help="simulator log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)

    log = arguments.log or os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    supply = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        text = Path(log).read_text(errors="replace")
        if not supply > 0:
            raise figures.FigureError("the supply voltage is unknown")
        if arguments.bench == "stability":
            stability(figures.parse(text), supply, Path(log).parent)
        else:
            BENCHES[arguments.bench](figures.parse(text), supply)
    except (OSError, figures.FigureError, measure.MeasureError) as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
