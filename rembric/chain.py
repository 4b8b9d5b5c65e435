# ============================================================================
# chain.py
# DC code search, trim, linearity and noise of the signal chain
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rembric import decks, figures, measure

ROOT = Path(__file__).resolve().parent.parent
WINDOW = 10e-6
FINE_CODES = 128
# cal_fsm holds the fine code here during the coarse search
FINE_HOLD = 8
# The fine steps depend on I0 - I_R, which the bridge sets, and not on the
# coarse code, so the trim bench holds the coarse code that cancels the
# bridge offset at the nominal step instead of searching for it.
COARSE_STEP_MV = 0.5625

# The coarse units that are switched away are dumped into vref, so the
# current that the chain sends into vref is vref's less the dump's.
CHAIN_CURRENT = "i(vvref) - i(v.xcore.vcoarse_dump)"
LINEARITY_POINTS = np.linspace(-5e-3, 5e-3, 11)
COVERAGE_TOTALS = {0: (-60e-3, -10e-3), 127: (10e-3, 60e-3)}
COVERAGE_STEP = 5e-3

# The bridge is calibrated once at start-up, so nothing removes flicker
# between calibration and a reading. The band starts at 1 mHz, which covers
# readings up to a few minutes after calibration.
NOISE_START = 1e-3
NOISE_STOP = 10e6
NOISE_POINTS_PER_DECADE = 20
NOISE_EDGES = {"input_noise_uv": 1e-3, "input_noise_from_0p1hz_uv": 0.1, "input_noise_from_1hz_uv": 1.0}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code_sources(supply):
    """Each code's bits decoded from one bench voltage, so that a DC sweep of
    that voltage steps the code and each point starts from the last one."""
    lines = []
    for prefix, name in (("c", "coarse_code"), ("f", "fine_code")):
        lines.append(f"v{name} {name} 0 dc 64")
        for bit in range(6, -1, -1):
            weight = 2 ** bit
            level = f"floor((v({name}) + 0.5) / {weight}) - 2 * floor((v({name}) + 0.5) / {2 * weight})"
            lines.append(f"b{prefix}{bit} {prefix}{bit} 0 v = {supply} * ({level})")
    return lines


def set_code(name, value):
    return [f"alter v{name}_code dc = {value}"]


def search(name):
    """Successive approximation on one code, as the calibration logic runs it.

    A trial bit is kept while the chain still draws current out of vref
    (i(vvref) below zero), because the integrator would then ramp up. The
    coarse currents of all 128 codes come from one DC sweep, whose points
    each start from the last. A fine-code step needs gmin stepping at most
    points of such a sweep at slow_cold, so each fine trial gets an
    operating point of its own.
    """
    if name == "coarse":
        trial_current = [f"let const.current = {name}_currents[$&trial]"]
        lines = [f"dc v{name}_code 0 {FINE_CODES - 1} 1", f"let const.{name}_currents = {CHAIN_CURRENT}",
                 "setplot const"]
    else:
        trial_current = [*set_code(name, "$&trial"), "op", f"let const.current = {CHAIN_CURRENT}"]
        lines = []
    return lines + [
        "let const.code = 0",
        "let const.weight = 64",
        "while weight >= 1",
        "let const.trial = code + weight",
        *trial_current,
        "if current < 0",
        "let const.code = trial",
        "end",
        "let const.weight = floor(weight / 2)",
        "end",
        f"let const.{name} = code",
        *set_code(name, f"$&{name}"),
        f'echo "{name}_code = $&{name}"',
    ]


def sweep(name, source, start, stop, step):
    return [f"dc {source} {start} {stop} {step}", f"let chain_current = {CHAIN_CURRENT}",
            f"wrdata {name}.txt chain_current"]


def fine_sweep_wanted(kind, offset_mv):
    """Only the fine-step rows, which name a bridge offset, read the fine
    steps, and only the coverage rows, which run at zero offset, read the
    coverage, so each trim run makes one of the two."""
    return kind == "trim" and offset_mv != 0


def held_coarse(offset_mv):
    return int(min(127, max(0, round(64 + offset_mv / COARSE_STEP_MV))))


def control(kind, offset_mv):
    # KLU speeds up the sweeps but breaks .noise. Each sweep point starts
    # from the last, so the default reltol leaves errors of a few pA that
    # repeat with the code's pattern. 1e-5 costs no more time.
    lines = ["set num_threads=1", "option reltol=1e-5", *(["option klu"] if kind != "noise" else []),
             "setplot const"]
    lines += [f"let {name} = 0" for name in ("code", "weight", "trial", "current", "coarse", "fine",
                                             "coarse_currents")]
    if kind != "trim":
        lines += set_code("fine", FINE_HOLD) + search("coarse") + search("fine")
    elif fine_sweep_wanted(kind, offset_mv):
        lines += set_code("coarse", held_coarse(offset_mv))
    lines += sweep("gm", "vsignal", -0.5e-3, 0.5e-3, 1e-3 if kind == "trim" else 0.5e-3)

    if kind == "trim":
        if fine_sweep_wanted(kind, offset_mv):
            lines += sweep("fine", "vfine_code", 0, FINE_CODES - 1, 1)
        else:
            for end in (0, 127):
                lines += set_code("coarse", end) + set_code("fine", 64)
                low, high = (total - offset_mv * 1e-3 for total in COVERAGE_TOTALS[end])
                lines += sweep(f"coarse{end}", "vsignal", f"{low:.6g}", f"{high:.6g}", f"{COVERAGE_STEP:.6g}")

    elif kind == "linearity":
        lines += sweep("linear", "vsignal", LINEARITY_POINTS[0], LINEARITY_POINTS[-1],
                       LINEARITY_POINTS[1] - LINEARITY_POINTS[0])

    elif kind == "noise":
        lines += ["alter @vsignal[acmag] = 1",
                  f"noise v(sense) vsignal dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
                  "setplot previous", "wrdata input_noise.txt inoise_spectrum"]

    return "\n".join(lines)


def deck_text(title, header, netlist, fixture, offset_mv, supply, control_text):
    """A chain deck: models, cells, fixture, the code sources and a control block."""
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/bench/{fixture}",
        f".param offset_mv = {offset_mv}",
        *code_sources(supply),
        ".control",
        control_text,
        ".endc",
        ".end",
        "",
    ])


def deck(kind, header, netlist, offset_mv, supply):
    return deck_text(f"Rembric signal chain, {kind}", header, netlist, "chain_fixture.spice", offset_mv, supply,
                     control(kind, offset_mv))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def table(folder, name, columns):
    return measure.table(Path(folder) / f"{name}.txt", columns)


def transconductance(folder):
    """Current drawn out of vref for each volt of input, from a sweep of +/-0.5 mV."""
    values = table(folder, "gm", 2)
    slope = np.polyfit(values[:, 0], values[:, 1], 1)[0]
    if not slope < 0:
        raise measure.MeasureError(f"the chain's current rises with the input ({slope:.3g} S)")
    return -slope


def fine_currents(folder):
    """Chain current at every fine code."""
    values = table(folder, "fine", 2)
    if values.shape[0] != FINE_CODES or not np.allclose(values[:, 0], np.arange(FINE_CODES)):
        raise measure.MeasureError(f"the fine sweep has {values.shape[0]} of {FINE_CODES} codes")
    return values[:, 1]


def null_of(folder, name, offset_mv):
    """Total input (V) at which the chain's current crosses zero."""
    values = table(folder, name, 2)
    totals, currents = values[:, 0] + offset_mv * 1e-3, values[:, 1]
    crossings = np.nonzero((currents[:-1] > 0) & (currents[1:] <= 0))[0]
    if crossings.size != 1:
        raise measure.MeasureError(f"{name} crosses zero {crossings.size} times within the sweep")
    index = crossings[0]
    share = currents[index] / (currents[index] - currents[index + 1])
    return totals[index] + share * (totals[index + 1] - totals[index])


def trim_figures(folder, offset_mv):
    gm = transconductance(folder)
    result = {"gm_us": 1e6 * gm}
    if fine_sweep_wanted("trim", offset_mv):
        currents = fine_currents(folder)
        steps = np.diff(currents) / gm
        result |= {
            "fine_step_uv": 1e6 * np.max(np.abs(steps)),
            "fine_step_min_uv": 1e6 * np.min(steps),
            "fine_span_uv": 1e6 * (currents[-1] - currents[0]) / gm,
        }
    else:
        positive = 1e3 * null_of(folder, "coarse127", offset_mv)
        negative = -1e3 * null_of(folder, "coarse0", offset_mv)
        result |= {
            "coverage_pos_mv": positive,
            "coverage_neg_mv": negative,
            "coverage_mv": min(positive, negative),
        }
    return result


def linearity_figures(folder):
    values = table(folder, "linear", 2)
    if values.shape[0] != LINEARITY_POINTS.size:
        raise measure.MeasureError(f"{values.shape[0]} of {LINEARITY_POINTS.size} linearity points")
    return {"nonlinearity_pct": measure.nonlinearity(values[:, 0], values[:, 1])}


def noise_table(folder):
    """Frequencies and input noise density of a noise run, which must span
    NOISE_START to 1 MHz at 10 points a decade or more."""
    values = table(folder, "input_noise", 2)
    frequency, density = values[:, 0], values[:, 1]
    if not frequency[0] <= NOISE_START * 1.001 or not frequency[-1] >= 1e6:
        raise measure.MeasureError(f"the noise run spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                                   f"not {NOISE_START:g} Hz to 1 MHz")
    decades = np.log10(frequency[-1] / frequency[0])
    if frequency.size < 10 * decades:
        raise measure.MeasureError(f"{frequency.size} noise points over {decades:.1f} decades, under 10 a decade")
    return frequency, density


def noise_figures(folder):
    """Window noise from each lower band edge, and the white and flicker shares
    of the figure from 1 mHz."""
    frequency, density = noise_table(folder)
    result = {}
    for name, edge in NOISE_EDGES.items():
        band = frequency >= edge * 0.999
        result[name] = 1e6 * measure.window_noise(frequency[band], density[band], WINDOW)
    flat = (frequency >= 1e4) & (frequency <= 1e6)
    floor = np.min(density[flat])
    total = result["input_noise_uv"] * 1e-6
    white = min(measure.window_noise(frequency, np.full_like(density, floor), WINDOW), total)
    return result | {
        "white_noise_uv": 1e6 * white,
        "flicker_noise_uv": 1e6 * np.sqrt(total ** 2 - white ** 2),
        "white_density_nv": 1e9 * floor,
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rembric.chain")
    parser.add_argument("kind", choices=["trim", "linearity", "noise"])
    arguments = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        # Linearity and noise rows always name a bridge offset, so a lost
        # variable must not read as 0 mV. The coverage rows of trim name none.
        if arguments.kind == "trim":
            offset_mv = float(os.environ.get("SIGNOFF_OFFSET_MV", "0"))
        else:
            offset_mv = float(os.environ["SIGNOFF_OFFSET_MV"])
    except (KeyError, ValueError) as error:
        print(f"chain: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        output = decks.run(folder, f"chain_{arguments.kind}", deck(arguments.kind, header, netlist, offset_mv, supply))
    except decks.DeckError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    try:
        found = figures.parse(output)
        if arguments.kind != "trim":
            for name in ("coarse_code", "fine_code"):
                figures.emit(name, figures.require(found, [name])[0])
        if arguments.kind == "trim":
            result = trim_figures(folder, offset_mv)
        elif arguments.kind == "linearity":
            result = linearity_figures(folder)
        else:
            result = {"gm_us": 1e6 * transconductance(folder), **noise_figures(folder)}
        for name, value in result.items():
            figures.emit(name, value)
    except (figures.FigureError, measure.MeasureError) as error:
        print(f"chain {arguments.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
