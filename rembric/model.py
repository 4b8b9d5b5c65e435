# ============================================================================
# model.py
# Error-and-noise model of the two-step calibration
# ============================================================================

"""The calibration as cal_fsm runs it, on currents taken from block simulations.

With the integrator in reset, the summing node receives

    I(c, f, x) = I_coarse(c) + I_fine(f, x) - I_fine(8, x) + I_base(x) - I_base(x0)

at coarse code c, fine code f and bridge offset x. I_coarse is the chain's
current at every coarse code with the fine code held at 8, and I_fine the
current at every fine code, rebuilt from the segment codes and the binary
codes of the first segment, so the fine term carries k per code times
mirror A's current at that offset. A decision of an n-cycle window keeps its trial
bit when

    I(c, f, x) + noise_n < I_threshold,n

where I_threshold,n is the test current at which the integrator and the
auto-zeroed comparator turn their decision, and noise_n is the chain's input
noise over the window, times G. After the search the measured residual is

    v_residual = -(I(c, f, x) - I_measure) / G

with G the chain's transconductance and I_measure the current for which a
10-cycle measurement ramps by nothing.
"""

import argparse
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from rembric import chain, decks, figures, measure, post

ROOT = decks.ROOT
CODES = 128
TOP = CODES - 1
FINE_HOLD = chain.FINE_HOLD
CLOCK = 1e-6
COARSE_CYCLES = 4
FINE_CYCLES = 10
MEASURE_CYCLES = 10

# Range bench
RANGE_LIMIT_MV = 20.0
RANGE_STEP_MV = 0.05
BASE_STEP_MV = 1.0
ENDS_STEP_MV = 20.0

# Fine DAC: three binary bits and fifteen thermometer segments of eight
# units. Code 71 is rebuilt from its parts and compared with its own run.
SEGMENT = 8
CHECK_CODE = 71
CHECK_UV = 3.0

# Noisy searches
TRIALS = 1000
APART_UV = 30.0

# Decision bench: bracket and halvings of the test current, in nA drawn
# out of the summing node
BRACKET_NA = 3.0
HALVINGS = 9
FIRST_NA = -2.0


# ============================================================================
# Model
# ============================================================================

@dataclass(frozen=True)
class Readout:
    """Block parameters at one corner and one bridge offset, in amperes and siemens."""
    coarse_current: np.ndarray
    fine_current: np.ndarray
    transconductance: float
    threshold: dict
    measure_current: float
    noise: dict

    def current(self, coarse, fine):
        return self.coarse_current[coarse] + self.fine_current[fine] - self.fine_current[FINE_HOLD]

    def keeps(self, current, cycles, rng):
        """One decision: the trial bit stays while the summing current is too low."""
        noise = self.noise[cycles] * rng.standard_normal() if rng is not None else 0.0
        return current + noise < self.threshold[cycles]

    def residual(self, coarse, fine):
        """Input-referred offset that a measurement reads, in volts."""
        return -(self.current(coarse, fine) - self.measure_current) / self.transconductance


@dataclass(frozen=True)
class Result:
    coarse: int
    fine: int
    error: bool
    residual: float


def search(readout, rng=None):
    """cal_fsm's two successive-approximation searches.

    The coarse search runs with the fine code held at 8 and 4-cycle windows,
    then the fine search from 64 with 10-cycle windows. cal_error is set when
    either code ends at 0 or 127.
    """
    coarse = 0
    for bit in range(6, -1, -1):
        trial = coarse | 1 << bit
        if readout.keeps(readout.current(trial, FINE_HOLD), COARSE_CYCLES, rng):
            coarse = trial

    fine = 0
    for bit in range(6, -1, -1):
        trial = fine | 1 << bit
        if readout.keeps(readout.current(coarse, trial), FINE_CYCLES, rng):
            fine = trial

    error = coarse in (0, TOP) or fine in (0, TOP)
    return Result(coarse, fine, error, readout.residual(coarse, fine))


def spread(readout, trials, seed):
    """Residuals of noisy searches, with fixed seeds."""
    rng = np.random.default_rng(seed)
    return np.array([search(readout, rng).residual for _ in range(trials)])


# ----------------------------------------------------------------------------
# Offset range
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Range:
    """Chain currents of the range bench, taken at zero bridge offset with the
    input moved by the offset.

    base is the current at coarse 64 and fine 8 on a grid of offsets, and span
    the current between fine codes 127 and 0 on a coarser grid. The fine
    currents scale with mirror A's current, which the bridge offset moves, so
    every fine code's current from code 8 scales as the span does.
    """
    readout: Readout
    base_offsets: np.ndarray
    base: np.ndarray
    span_offsets: np.ndarray
    span: np.ndarray

    def at(self, offset):
        """The readout at one bridge offset (volts)."""
        shift = np.interp(offset, self.base_offsets, self.base) - np.interp(0.0, self.base_offsets, self.base)
        scale = np.interp(offset, self.span_offsets, self.span) / np.interp(0.0, self.span_offsets, self.span)
        fine = self.readout.fine_current
        return replace(self.readout, coarse_current=self.readout.coarse_current + shift,
                       fine_current=fine[FINE_HOLD] + scale * (fine - fine[FINE_HOLD]))


def sweep_range(model, offsets):
    return [search(model.at(offset)) for offset in offsets]


def worst_residual(offsets, results):
    """Largest residual magnitude over the offsets, and the offset where it lies."""
    residuals = np.array([result.residual for result in results])
    if residuals.size == 0 or residuals.size != np.size(offsets):
        raise measure.MeasureError("the range sweep has no residuals for its offsets")
    index = int(np.argmax(np.abs(residuals)))
    return abs(residuals[index]), offsets[index]


def agreement_error(model_uv, transistor_uv):
    """Model against transistors: the signed residuals are subtracted first."""
    return abs(model_uv - transistor_uv)


# ============================================================================
# Block simulations
# ============================================================================

def fine_step(readout):
    return np.max(np.abs(np.diff(readout.fine_current))) / readout.transconductance


# The chain's current into the summing node, which vsum holds at vref
SUM_CURRENT = "i(vsum)"


def sweep(name, source, start, stop, step):
    return [f"dc {source} {start} {stop} {step}", f"let chain_current = {SUM_CURRENT}",
            f"wrdata {name}.txt chain_current"]


def chain_control(kind, offset_mv):
    """Sweeps of the chain in reset: its gm, every coarse code at fine 8 and
    every fine code at the coarse code for the offset."""
    held = chain.held_coarse(offset_mv)
    lines = ["set num_threads=1", "option reltol=1e-5",
             *chain.set_code("coarse", held), *chain.set_code("fine", FINE_HOLD), "op"]
    lines += sweep("gm", "vsignal", -0.5e-3, 0.5e-3, 0.5e-3)
    lines += sweep("coarse", "vcoarse_code", 0, TOP, 1)
    lines += sweep("fine_segments", "vfine_code", 0, TOP - 7, SEGMENT)
    lines += sweep("fine_binary", "vfine_code", 0, SEGMENT - 1, 1)
    lines += sweep("fine_check", "vfine_code", CHECK_CODE, TOP, TOP - CHECK_CODE)

    if kind == "agreement":
        lines += ["alter @vsignal[acmag] = 1",
                  f"noise v(sense) vsignal dec {chain.NOISE_POINTS_PER_DECADE} {chain.NOISE_START:g} "
                  f"{chain.NOISE_STOP:g} 1",
                  "setplot previous", "wrdata input_noise.txt inoise_spectrum"]
    else:
        limit = RANGE_LIMIT_MV * 1e-3
        lines += sweep("base", "vsignal", -limit, limit, f"{BASE_STEP_MV * 1e-3:g}")
        for code in (0, TOP):
            lines += chain.set_code("fine", code)
            lines += sweep(f"ends{code}", "vsignal", -limit, limit, f"{ENDS_STEP_MV * 1e-3:g}")
    return "\n".join(lines)


def chain_deck(kind, header, netlist, offset_mv, supply):
    return chain.deck_text(f"Rembric chain for the model, {kind}", header, netlist, "sum_fixture.spice",
                           offset_mv, supply, chain_control(kind, offset_mv))


def code_table(folder, name):
    values = chain.table(folder, name, 2)
    if values.shape[0] != CODES or not np.allclose(values[:, 0], np.arange(CODES)):
        raise measure.MeasureError(f"the {name} sweep has {values.shape[0]} of {CODES} codes")
    return values[:, 1]


def fine_currents(segments, binary, top):
    """Chain current at every fine code, from the segment codes and the binary
    codes of the first segment.

    The binary units are the same for every segment, but their effect on k
    follows the local slope of the trim, so each binary increment is scaled by
    the slope of a cubic through the segment codes, taken where the binary
    codes lie.
    """
    if segments.size != CODES // SEGMENT or binary.size != SEGMENT:
        raise measure.MeasureError(f"{segments.size} segment codes and {binary.size} binary codes, "
                                   f"not {CODES // SEGMENT} and {SEGMENT}")
    index = np.arange(segments.size)
    slope = np.polyder(np.polyfit(index, segments, 3))
    middle = (SEGMENT - 1) / (2 * SEGMENT)
    scale = np.polyval(slope, index + middle) / np.polyval(slope, middle)
    codes = np.arange(CODES)
    currents = segments[codes // SEGMENT] + scale[codes // SEGMENT] * (binary - binary[0])[codes % SEGMENT]
    currents[TOP] = top
    return currents


def swept(folder, name, codes):
    values = chain.table(folder, name, 2)
    if values.shape[0] != len(codes) or not np.allclose(values[:, 0], codes):
        raise measure.MeasureError(f"the {name} sweep has codes {values[:, 0]}, not {list(codes)}")
    return values[:, 1]


def chain_readout(folder, offset_mv):
    """Coarse and fine currents, gm and their agreement at the shared point."""
    gm = chain.transconductance(folder)
    coarse = code_table(folder, "coarse")
    segments = swept(folder, "fine_segments", range(0, TOP - 6, SEGMENT))
    binary = swept(folder, "fine_binary", range(SEGMENT))
    check, top = swept(folder, "fine_check", (CHECK_CODE, TOP))
    fine = fine_currents(segments, binary, top)
    apart = abs(fine[CHECK_CODE] - check) / gm
    if apart > CHECK_UV * 1e-6:
        raise measure.MeasureError(f"fine code {CHECK_CODE} rebuilt from its parts is {1e6 * apart:.2f} uV "
                                   f"from its own run")
    held = chain.held_coarse(offset_mv)
    # Both sweeps pass through the held coarse code at fine 8, so they must
    # agree there to a small part of a fine step.
    apart = abs(coarse[held] - fine[FINE_HOLD])
    if apart > 0.02 * np.median(np.abs(np.diff(fine))):
        raise measure.MeasureError(f"the coarse and fine sweeps differ by {apart:.3g} A at their shared point")
    figures.emit("fine_check_uv", 1e6 * abs(fine[CHECK_CODE] - check) / gm)
    return coarse, fine, gm


# ----------------------------------------------------------------------------
# Decision path
# ----------------------------------------------------------------------------

DECISIONS = [("first", COARSE_CYCLES), ("coarse", COARSE_CYCLES), ("fine", FINE_CYCLES)]
START = 1e-6
EDGE = 2e-9


def decision_starts():
    starts, time = [], START
    for _, cycles in DECISIONS:
        starts.append(time)
        time += (cycles + 4) * CLOCK
    return starts, time


def pwl(name, intervals, supply):
    """A control voltage that is high over the intervals given."""
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise, 0.0), (rise + EDGE, supply), (fall, supply), (fall + EDGE, 0.0)]
    if intervals and intervals[0][0] == 0:
        points = [(0.0, supply)] + points[3:]
    return f"v{name} {name} 0 pwl(" + " ".join(f"{time:.9g} {level:g}" for time, level in points) + ")"


def decision_controls(supply):
    """cal_fsm's phases for each decision: two cycles of reset, a release cycle
    with auto-zero ending half way, the window, and a hold cycle with the
    latch strobed half way."""
    starts, _ = decision_starts()
    resets, zeros, windows, latches = [], [], [], []
    for start, (_, cycles) in zip(starts, DECISIONS):
        resets.append((start, start + 2 * CLOCK))
        zeros.append((start + 0.5 * CLOCK, start + 2.5 * CLOCK))
        windows.append((start + 3 * CLOCK, start + (3 + cycles) * CLOCK))
        latches.append((start + (3.5 + cycles) * CLOCK, start + (4.5 + cycles) * CLOCK))
    resets[0] = (0.0, resets[0][1])
    return [pwl("rst", resets, supply), pwl("az", zeros, supply), pwl("intg", windows, supply),
            pwl("latch", latches, supply)]


def test_current():
    """The test current of each decision switches during its reset."""
    starts, _ = decision_starts()
    lines = [f"v{name}_na {name}_na 0 dc {FIRST_NA if name == 'first' else 0}" for name, _ in DECISIONS]
    terms = []
    for index, (name, _) in enumerate(DECISIONS):
        begin = f"v(phase{index})"
        end = f"v(phase{index + 1})" if index + 1 < len(DECISIONS) else "0"
        terms.append(f"v({name}_na) * ({begin} - {end})")
        if index == 0:
            lines.append("vphase0 phase0 0 dc 1")
        else:
            switch = starts[index] + 0.5 * CLOCK
            lines.append(f"vphase{index} phase{index} 0 pwl(0 0 {switch:.9g} 0 {switch + EDGE:.9g} 1)")
    lines.append("btest iout 0 i = 1e-9 * (" + " + ".join(terms) + ")")
    return lines


def decision_probes(name, cycles, start, supply):
    """Stored level, level at the latch, held end and decision of one decision."""
    probes = {"stored": start + 2.5 * CLOCK, "latched": start + (3.5 + cycles) * CLOCK,
              "held": start + (3.9 + cycles) * CLOCK}
    lines = [f"meas tran {name}_{probe}_v find v(vout) at={time:.9g}" for probe, time in probes.items()]
    lines.append(f"meas tran {name}_cmp_v find v(cmp) at={start + (3.98 + cycles) * CLOCK:.9g}")
    return lines


def decision_control(supply):
    """Bisection of the test current of each window for a turned decision.

    Both brackets run first, and their ramps give the stored-to-latch and
    level-to-hold lines. Each run then halves both brackets at once.
    """
    starts, stop = decision_starts()
    tested = [(name, cycles, start) for (name, cycles), start in zip(DECISIONS, starts) if name != "first"]
    lines = ["set num_threads=1", "setplot const"]
    for name, _, _ in tested:
        lines += [f"let {name}_low = {-BRACKET_NA}", f"let {name}_high = {BRACKET_NA}", f"let {name}_mid = 0"]
    lines += ["let iteration = 0"]
    probes = [line for name, cycles, start in tested for line in decision_probes(name, cycles, start, supply)]

    for end in ("low", "high"):
        lines += [f"alter v{name}_na dc = $&{name}_{end}" for name, _, _ in tested]
        lines += [f"tran 50n {stop:.9g}", *probes]
        for name, _, _ in tested:
            for probe in ("stored", "latched", "held", "cmp"):
                lines.append(f'echo "{name}_{end}_{probe}_v = $&{name}_{probe}_v"')
        lines += ["destroy", "setplot const"]

    lines += [f"while iteration < {HALVINGS}"]
    for name, _, _ in tested:
        lines += [f"let const.{name}_mid = ({name}_low + {name}_high) / 2",
                  f"alter v{name}_na dc = $&{name}_mid"]
    lines += [f"tran 50n {stop:.9g}", *probes]
    for name, _, _ in tested:
        lines += [f"if {name}_cmp_v > {supply / 2:g}", f"let const.{name}_high = {name}_mid", "else",
                  f"let const.{name}_low = {name}_mid", "end"]
    lines += ["destroy", "setplot const", "let const.iteration = iteration + 1", "end"]
    for name, _, _ in tested:
        lines += [f"let {name}_threshold = ({name}_low + {name}_high) / 2",
                  f'echo "{name}_threshold_na = $&{name}_threshold"']
    return "\n".join(lines)


def decision_deck(header, netlist, supply):
    return "\n".join([
        "Rembric decision path for the model",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/bench/decision_fixture.spice",
        *decision_controls(supply),
        *test_current(),
        ".control",
        decision_control(supply),
        ".endc",
        ".end",
        "",
    ])


@dataclass(frozen=True)
class Decision:
    """One window's decision path, in the chain's sign: a current out of vref
    is negative and makes vout rise."""
    threshold: float
    comparator_offset: float
    ramp_per_ampere: float
    measure_current: float


def decision_path(found, name, cycles):
    """Threshold, comparator offset at vout and the ramp line of one window."""
    sinks = np.array([-BRACKET_NA, BRACKET_NA]) * 1e-9
    ends = {}
    for end in ("low", "high"):
        values = dict(zip(("stored", "latched", "held", "cmp"),
                          figures.require(found, [f"{name}_{end}_{probe}_v"
                                                  for probe in ("stored", "latched", "held", "cmp")])))
        ends[end] = values
    low, high = ends["low"]["cmp"], ends["high"]["cmp"]
    if not (low < high and abs(high - low) > 0.5 * max(abs(high), abs(low))):
        raise measure.MeasureError(f"the {name} decision does not turn within +/-{BRACKET_NA:g} nA")
    threshold_sink = figures.require(found, [f"{name}_threshold_na"])[0] * 1e-9
    if not sinks[0] < threshold_sink < sinks[1]:
        raise measure.MeasureError(f"the {name} threshold lies at the end of its bracket")

    latched = np.array([ends[end]["latched"] - ends[end]["stored"] for end in ("low", "high")])
    held = np.array([ends[end]["held"] - ends[end]["stored"] for end in ("low", "high")])
    latch_slope = (latched[1] - latched[0]) / (sinks[1] - sinks[0])
    held_slope = (held[1] - held[0]) / (sinks[1] - sinks[0])
    if not latch_slope > 0 or not held_slope > 0:
        raise measure.MeasureError(f"vout does not rise with the current drawn in the {name} window")
    comparator_offset = latched[0] + latch_slope * (threshold_sink - sinks[0])
    measure_sink = sinks[0] - held[0] / held_slope
    return Decision(threshold=-threshold_sink, comparator_offset=comparator_offset,
                    ramp_per_ampere=held_slope, measure_current=-measure_sink)


def decision_paths(found):
    return {cycles: decision_path(found, name, cycles) for name, cycles in DECISIONS if name != "first"}


def decision_noise(folder, transconductance):
    """Current noise of each window, from the chain's input noise from 1 mHz
    weighted by the window's sinc squared."""
    frequency, density = chain.noise_table(folder)
    return {cycles: transconductance * measure.window_noise(frequency, density, cycles * CLOCK)
            for cycles in (COARSE_CYCLES, FINE_CYCLES)}


def readout_from(coarse, fine, gm, paths, noise):
    return Readout(coarse_current=coarse, fine_current=fine, transconductance=gm,
                   threshold={cycles: path.threshold for cycles, path in paths.items()},
                   measure_current=paths[FINE_CYCLES].measure_current, noise=noise)


# ----------------------------------------------------------------------------
# Transistor calibration
# ----------------------------------------------------------------------------

def calibration_deck(header, netlist, offset_mv):
    return decks.bench_deck("Rembric calibration for the model", ROOT / "bench" / "calibrate.sp",
                            Path(header).read_text(), netlist, offset_mv)


# ============================================================================
# Benches
# ============================================================================

def environment(need_offset):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        offset_mv = float(os.environ["SIGNOFF_OFFSET_MV"]) if need_offset else 0.0
    except (KeyError, ValueError) as error:
        raise figures.FigureError(f"the signoff environment is incomplete ({error})") from None
    return folder, header, netlist, supply, seed, offset_mv


def blocks(kind, folder, header, netlist, supply, offset_mv):
    output = decks.run(folder, "model_decision", decision_deck(header, netlist, supply))
    paths = decision_paths(figures.parse(output))
    decks.run(folder, "model_chain", chain_deck(kind, header, netlist, offset_mv, supply))
    coarse, fine, gm = chain_readout(folder, offset_mv)
    return paths, coarse, fine, gm


def print_blocks(readout, paths):
    figures.emit("gm_us", 1e6 * readout.transconductance)
    figures.emit("model_gain", readout.transconductance * paths[MEASURE_CYCLES].ramp_per_ampere)
    for cycles, label in ((COARSE_CYCLES, "coarse"), (FINE_CYCLES, "fine")):
        path = paths[cycles]
        figures.emit(f"comparator_offset_{label}_mv", 1e3 * path.comparator_offset)
        figures.emit(f"threshold_{label}_uv", 1e6 * path.threshold / readout.transconductance)
    figures.emit("measure_offset_uv", 1e6 * readout.measure_current / readout.transconductance)
    figures.emit("model_fine_step_uv", 1e6 * fine_step(readout))


def agreement(arguments):
    folder, header, netlist, supply, seed, offset_mv = environment(True)
    paths, coarse, fine, gm = blocks("agreement", folder, header, netlist, supply, offset_mv)
    noise = decision_noise(folder, gm)
    readout = readout_from(coarse, fine, gm, paths, noise)
    print_blocks(readout, paths)

    model = search(readout)
    output = decks.run(folder, "model_calibration", calibration_deck(header, netlist, offset_mv))
    transistors = post.calibration(figures.parse(output), supply)

    figures.emit("model_coarse_code", model.coarse)
    figures.emit("model_fine_code", model.fine)
    figures.emit("model_residual_uv", 1e6 * model.residual)
    figures.emit("transistor_coarse_code", transistors["coarse_code"])
    figures.emit("transistor_fine_code", transistors["fine_code"])
    figures.emit("transistor_residual_uv", transistors["residual_signed_uv"])
    figures.emit("error_uv", agreement_error(1e6 * model.residual, transistors["residual_signed_uv"]))

    # The transistors are noiseless in transient, so the noisy searches are
    # printed beside the agreement and gate nothing.
    noisy = spread(readout, TRIALS, seed)
    figures.emit("decision_noise_coarse_uv", 1e6 * noise[COARSE_CYCLES] / gm)
    figures.emit("decision_noise_fine_uv", 1e6 * noise[FINE_CYCLES] / gm)
    figures.emit("noisy_spread_uv", 1e6 * np.std(noisy))
    figures.emit("noisy_worst_uv", 1e6 * np.max(np.abs(noisy)))
    figures.emit("noisy_apart_pct", 100 * np.mean(np.abs(noisy - model.residual) > APART_UV * 1e-6))


def offset_range(arguments):
    folder, header, netlist, supply, seed, _ = environment(False)
    paths, coarse, fine, gm = blocks("range", folder, header, netlist, supply, 0.0)
    readout = readout_from(coarse, fine, gm, paths, {COARSE_CYCLES: 0.0, FINE_CYCLES: 0.0})
    print_blocks(readout, paths)

    base = chain.table(folder, "base", 2)
    # np.interp holds the end values beyond its grid, so the grids must reach
    # both ends of the range.
    limit = RANGE_LIMIT_MV * 1e-3
    if not (base[0, 0] <= -limit * 0.9999 and base[-1, 0] >= limit * 0.9999):
        raise measure.MeasureError(f"the base sweep spans {base[0, 0]:.4g} to {base[-1, 0]:.4g} V, "
                                   f"not the whole range")
    low, high = chain.table(folder, "ends0", 2), chain.table(folder, "ends127", 2)
    if low.shape != high.shape or not np.allclose(low[:, 0], high[:, 0]):
        raise measure.MeasureError("the sweeps of the fine ends differ in their offsets")
    if not (low[0, 0] <= -limit * 0.9999 and low[-1, 0] >= limit * 0.9999):
        raise measure.MeasureError("the sweeps of the fine ends do not reach both ends of the range")
    model = Range(readout, base[:, 0], base[:, 1], low[:, 0], high[:, 1] - low[:, 1])
    offsets = np.round(np.arange(-RANGE_LIMIT_MV, RANGE_LIMIT_MV + RANGE_STEP_MV / 2, RANGE_STEP_MV), 6)
    results = sweep_range(model, offsets * 1e-3)

    residuals = np.array([result.residual for result in results])
    table = np.column_stack([offsets, [r.coarse for r in results], [r.fine for r in results], 1e6 * residuals,
                             [r.error for r in results]])
    np.savetxt(folder / "model_range.txt", table, fmt=["%.3f", "%d", "%d", "%.4f", "%d"],
               header="offset_mv coarse fine residual_uv cal_error")
    worst, where = worst_residual(offsets, results)
    figures.emit("residual_uv", 1e6 * worst)
    figures.emit("worst_offset_mv", where)
    figures.emit("points", offsets.size)
    figures.emit("range_errors", sum(result.error for result in results))


BENCHES = {"agreement": agreement, "range": offset_range}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rembric.model")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](arguments)
    except (figures.FigureError, measure.MeasureError, decks.DeckError) as error:
        print(f"model {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
