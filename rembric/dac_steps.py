# ============================================================================
# dac_steps.py
# Coarse steps from DAC weights against the usable fine span
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rembric import figures, measure

# R_gm / (1 + k), about R_gm / 2
INPUT_OHMS = 25e3
BINARY_BITS = 4
SEGMENT_UNITS = 16
SEGMENTS = 7
FINE_HOLD = 8
FINE_TOP = 127
HELD_COARSE = (28, 100)
HELD_FINE = 27
SUPPLY_MOVE = 0.01

# Supply steps of the bench: (vdd move, follower current move), in units of
# SUPPLY_MOVE. Steps 3 and 4 scale the follower currents alone.
STEPS = {0: (-1, -1), 1: (0, 0), 2: (1, 1), 3: (0, -1), 4: (0, 1)}


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def coarse_weights(currents):
    """Binary bit weights and segment weights from the summing current at
    coarse codes 0, 1, 2, 4, 8 and every multiple of 16."""
    base = currents[0]
    bits = np.array([currents[2 ** bit] - base for bit in range(BINARY_BITS)])
    edges = [currents[SEGMENT_UNITS * segment] for segment in range(SEGMENTS + 1)]
    return bits, np.diff(edges)


def coarse_steps(bits, segments):
    """The 127 steps of the coarse code, each from the units that it turns
    on and off. Segments are thermometer-coded, so a segment once on stays on."""
    binary = np.array([sum(bits[bit] for bit in range(BINARY_BITS) if code >> bit & 1)
                       for code in range(SEGMENT_UNITS)])
    steps = []
    for code in range(SEGMENT_UNITS * (SEGMENTS + 1) - 1):
        low = code % SEGMENT_UNITS
        if low < SEGMENT_UNITS - 1:
            steps.append(binary[low + 1] - binary[low])
        else:
            steps.append(segments[code // SEGMENT_UNITS] - binary[low])
    return np.array(steps)


def step_figures(steps, fine_span):
    """Largest coarse step over the usable fine span, worst DNL in LSB, and
    the fine span in mean coarse steps. Both must move the summing current
    the same way, so a fine span of the other sign is an error."""
    if steps.size == 0:
        raise measure.MeasureError("no coarse steps")
    mean = np.mean(steps)
    if not mean > 0:
        raise measure.MeasureError(f"the coarse steps fall on average ({mean:.4g} A)")
    if not fine_span > 0:
        raise measure.MeasureError(f"the usable fine span moves the summing current the wrong way ({fine_span:.4g} A)")
    return {
        "coarse_over_fine": np.max(steps) / fine_span,
        "coarse_dnl_lsb": np.max(np.abs(steps / mean - 1)),
        "coarse_step_na": 1e9 * mean,
        "coarse_step_max_na": 1e9 * np.max(steps),
        "coarse_step_min_na": 1e9 * np.min(steps),
        "fine_span_na": 1e9 * fine_span,
        "fine_span_coarse_steps": fine_span / mean,
    }


def supply_move(nominal, low, high, supply):
    """Input-referred move of the held summing current for 10 mV of supply,
    beyond the ratiometric share that the bridge offset also makes."""
    moves = [abs(moved - nominal * (1 + sign * SUPPLY_MOVE / supply))
             for moved, sign in ((low, -1), (high, 1))]
    return max(moves) * INPUT_OHMS


def dac_supply_move(moved, currents_only, coarse_current, supply):
    """The DACs' and the reference's share of the move: what moving their
    supply adds to the summing current at the same follower currents, beyond
    the coarse current's ratiometric change. Each argument but the last is a
    (low, high) pair, the coarse current a single value."""
    moves = [abs(moved[index] - currents_only[index] - sign * coarse_current * SUPPLY_MOVE / supply)
             for index, sign in ((0, -1), (1, 1))]
    return max(moves) * INPUT_OHMS


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def points(text):
    """Summing current by (coarse, fine, supply move) from the bench's
    dac_point lines: coarse code, fine code, supply step (0, 1, 2 for -10,
    0 and +10 mV) and current, or the word failed."""
    table = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "dac_point":
            continue
        if len(words) != 5:
            raise measure.MeasureError(f"a point line has {len(words) - 1} fields: {line.strip()}")
        try:
            coarse, fine, step = (int(round(float(word))) for word in words[1:4])
            current = float(words[4])
        except ValueError:
            raise measure.MeasureError(f"a point did not solve: {line.strip()}") from None
        if not np.isfinite(current):
            raise measure.MeasureError(f"a point's current is {current}")
        if step not in STEPS:
            raise measure.MeasureError(f"a point has the unknown supply step {step}")
        key = (coarse, fine, STEPS[step])
        if key in table:
            raise measure.MeasureError(f"point {key} appears twice")
        table[key] = current
    if not table:
        raise measure.MeasureError("the log has no dac_point lines")
    return table


def figures_from(table, supply):
    def at(coarse, fine, step=(0, 0)):
        try:
            return table[(coarse, fine, step)]
        except KeyError:
            raise measure.MeasureError(f"no point at coarse {coarse}, fine {fine}, supply step {step}") from None

    codes = [0] + [2 ** bit for bit in range(BINARY_BITS)] + [SEGMENT_UNITS * s for s in range(1, SEGMENTS + 1)]
    currents = {code: at(code, FINE_HOLD) for code in codes}
    bits, segments = coarse_weights(currents)
    steps = coarse_steps(bits, segments)
    span = at(64, FINE_TOP) - at(64, FINE_HOLD)
    result = step_figures(steps, span)
    totals, shares = {}, {}
    for code in HELD_COARSE:
        nominal = at(code, HELD_FINE)
        moved = (at(code, HELD_FINE, STEPS[0]), at(code, HELD_FINE, STEPS[2]))
        currents_only = (at(code, HELD_FINE, STEPS[3]), at(code, HELD_FINE, STEPS[4]))
        totals[code] = supply_move(nominal, *moved, supply)
        shares[code] = dac_supply_move(moved, currents_only, nominal - at(64, HELD_FINE), supply)
        result[f"supply_move_{code}_uv"] = 1e6 * shares[code]
    result["supply_move_uv"] = 1e6 * max(shares.values())
    result["supply_move_total_uv"] = 1e6 * max(totals.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rembric.dac_steps")
    parser.add_argument("log", nargs="?", help="simulator log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)

    path = arguments.log or os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    supply = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not supply > 0:
            raise measure.MeasureError("the supply voltage is unknown")
        result = figures_from(points(Path(path).read_text(errors="replace")), supply)
        for name, value in result.items():
            figures.emit(name, value)
    except (OSError, figures.FigureError, measure.MeasureError) as error:
        print(f"dac_steps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
