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
mirror A's current at that offset. A decision of an n-cycle window keeps its
trial when

    I_window + n_common + n_new,n < I_threshold,n

where I_window is the mean current over the window, I_threshold,n the test
current at which the integrator and the auto-zeroed comparator turn their
decision, n_common the noise below 1 kHz, which is one draw for a whole
calibration and the reading after it, and n_new,n the rest of the window's
noise with the integrator op-amp's and the comparator's, drawn afresh for
every decision. A fine decision at trial t holds code t - 1 for the first
half of its window and t for the second, so I_window is the current half a
fine step below t. After the search the residual that a reading sees is

    v_residual = -(I(c, f, x) + n_common - I_measure) / G

with G the chain's transconductance and I_measure the current for which a
10-cycle measurement ramps by nothing.
"""

import argparse
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from rembric import chain, constants, decks, figures, logic, measure, post

ROOT = decks.ROOT
CODES = 2 ** constants.CODE_BITS
TOP = CODES - 1
FINE_HOLD = constants.FINE_HOLD
FINE_FIRST = constants.FINE_FIRST
FINE_MOVES = tuple(constants.FINE_MOVES)
CLOCK = 1e-6
COARSE_CYCLES = constants.COARSE_WINDOW
FINE_CYCLES = constants.FINE_WINDOW
MEASURE_CYCLES = constants.FINE_WINDOW

# Range bench
RANGE_LIMIT_MV = 20.0
RANGE_STEP_MV = 0.05
BASE_STEP_MV = 1.0
ENDS_STEP_MV = 20.0

# Fine DAC: three binary bits and fifteen thermometer segments of eight
# units. Code 71 is rebuilt from its parts and compared with its own run.
SEGMENT = constants.FINE_SEGMENT
CHECK_CODE = 71
CHECK_UV = 3.0

# Noisy searches. Noise below COMMON_HZ is one draw for a calibration and
# the reading after it; the rest is drawn afresh for every decision.
TRIALS = 1000
APART_UV = 30.0
COMMON_HZ = chain.NOISE_CORNER
SHARE_TRIALS = 100000
SHARE_LIMITS_UV = (50.0, 100.0)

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
    common: float = 0.0

    def current(self, coarse, fine):
        return self.coarse_current[coarse] + self.fine_current[fine] - self.fine_current[FINE_HOLD]

    def residual(self, coarse, fine, common=0.0):
        """Input-referred offset that a reading sees, in volts."""
        return -(self.current(coarse, fine) + common - self.measure_current) / self.transconductance


@dataclass(frozen=True)
class Result:
    coarse: int
    fine: int
    error: bool
    residual: float


def search_codes(current, count, readout, rng=None):
    """cal_fsm's coarse and fine searches for count calibrations at once.

    current(coarse, fine) gives each calibration's summing current at its
    codes. The coarse search is a binary one with the fine code held at 8
    and 4-cycle windows. The fine search starts at 64 and moves its trial up
    or down by each of FINE_MOVES, then a last decision keeps t or t - 1; its
    windows hold t - 1 for their first half. cal_error is set when either
    code ends at 0 or 127. Without rng every draw is zero.
    """
    def draw(sigma):
        return sigma * rng.standard_normal(count) if rng is not None else 0.0

    common = draw(readout.common)

    def keeps(window_current, cycles):
        return window_current + common + draw(readout.noise[cycles]) < readout.threshold[cycles]

    coarse = np.zeros(count, dtype=int)
    hold = np.full(count, FINE_HOLD)
    for bit in range(constants.CODE_BITS - 1, -1, -1):
        trial = coarse | 1 << bit
        coarse = np.where(keeps(current(trial, hold), COARSE_CYCLES), trial, coarse)

    trial = np.full(count, FINE_FIRST)
    for move in FINE_MOVES:
        window = (current(coarse, trial - 1) + current(coarse, trial)) / 2
        trial = np.clip(np.where(keeps(window, FINE_CYCLES), trial + move, trial - move), 1, TOP)
    window = (current(coarse, trial - 1) + current(coarse, trial)) / 2
    fine = np.where(keeps(window, FINE_CYCLES), trial, trial - 1)

    error = (coarse == 0) | (coarse == TOP) | (fine == 0) | (fine == TOP)
    return coarse, fine, error, common + np.zeros(count)


def search(readout, rng=None):
    """One calibration of the readout, noiseless without rng."""
    coarse, fine, error, common = search_codes(readout.current, 1, readout, rng)
    return Result(int(coarse[0]), int(fine[0]), bool(error[0]),
                  float(readout.residual(coarse[0], fine[0], common[0])))


def spread(readout, trials, seed):
    """Residuals of noisy calibrations at one offset, with a fixed seed."""
    rng = np.random.default_rng(seed)
    coarse, fine, _, common = search_codes(readout.current, trials, readout, rng)
    return readout.residual(coarse, fine, common)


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

    def shift_and_scale(self, offsets):
        """Move of the base current and scale of the fine span at each offset (volts)."""
        offsets = np.asarray(offsets, dtype=float)
        shift = np.interp(offsets, self.base_offsets, self.base) - np.interp(0.0, self.base_offsets, self.base)
        scale = np.interp(offsets, self.span_offsets, self.span) / np.interp(0.0, self.span_offsets, self.span)
        return shift, scale

    def at(self, offset):
        """The readout at one bridge offset (volts)."""
        shift, scale = self.shift_and_scale(offset)
        fine = self.readout.fine_current
        return replace(self.readout, coarse_current=self.readout.coarse_current + shift,
                       fine_current=fine[FINE_HOLD] + scale * (fine - fine[FINE_HOLD]))

    def current(self, offsets):
        """Summing current at given codes for calibrations at these offsets."""
        shift, scale = self.shift_and_scale(offsets)
        coarse, fine = self.readout.coarse_current, self.readout.fine_current
        return lambda c, f: coarse[c] + shift + scale * (fine[f] - fine[FINE_HOLD])


def sweep_range(model, offsets):
    """Noiseless calibrations at each offset (volts)."""
    offsets = np.asarray(offsets, dtype=float)
    current = model.current(offsets)
    coarse, fine, error, common = search_codes(current, offsets.size, model.readout)
    residuals = -(current(coarse, fine) + common - model.readout.measure_current) / model.readout.transconductance
    return [Result(int(c), int(f), bool(e), float(r)) for c, f, e, r in zip(coarse, fine, error, residuals)]


def rtl_mismatches(folder, model, offsets, results):
    """Offsets at which cal_fsm, deciding on the model's tables, ends on other
    codes or another cal_error than the model's search."""
    shift, scale = model.shift_and_scale(offsets)
    coarse, fine = model.readout.coarse_current, model.readout.fine_current
    coarse_tables = coarse[np.newaxis, :] + shift[:, np.newaxis]
    fine_tables = fine[FINE_HOLD] + scale[:, np.newaxis] * (fine - fine[FINE_HOLD])[np.newaxis, :]
    found = logic.rtl_calibrations(Path(folder) / "rtl_range", coarse_tables, fine_tables,
                                   model.readout.threshold[COARSE_CYCLES], model.readout.threshold[FINE_CYCLES])
    if len(found) != len(results):
        raise measure.MeasureError(f"cal_fsm returned {len(found)} calibrations for {len(results)} offsets")
    return sum((int(c), int(f), bool(e)) != (r.coarse, r.fine, r.error) for (c, f, e), r in zip(found, results))


def noisy_residuals(model, trials, seed, limit):
    """Residuals of noisy calibrations, each at a bridge offset drawn evenly
    over +/-limit (volts), with a fixed seed."""
    rng = np.random.default_rng(seed)
    offsets = rng.uniform(-limit, limit, trials)
    current = model.current(offsets)
    coarse, fine, _, common = search_codes(current, trials, model.readout, rng)
    return -(current(coarse, fine) + common - model.readout.measure_current) / model.readout.transconductance


def share_above(residuals, limit):
    """Share of calibrations whose residual magnitude exceeds limit, in percent."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise measure.MeasureError("no finite residuals to take a share of")
    return 100.0 * np.count_nonzero(np.abs(residuals) > limit) / residuals.size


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

    if kind in ("range", "shares"):
        limit = RANGE_LIMIT_MV * 1e-3
        lines += sweep("base", "vsignal", -limit, limit, f"{BASE_STEP_MV * 1e-3:g}")
        for code in (0, TOP):
            lines += chain.set_code("fine", code)
            lines += sweep(f"ends{code}", "vsignal", -limit, limit, f"{ENDS_STEP_MV * 1e-3:g}")
        lines += [*chain.set_code("fine", FINE_HOLD), "op"]
    if kind != "range":
        lines += chain.noise_lines()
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


def decision_noise(folder, transconductance, own=None):
    """Current noise of a calibration: the part below COMMON_HZ, common to
    every decision and the reading, and the part new in each window of 4 and
    10 cycles, from the chain's input noise from 1 mHz weighted by the
    window's sinc squared, with the integrator op-amp's and the comparator's
    own input-referred noise of that window (own, volts rms) added in power."""
    frequency, density = chain.noise_table(folder)
    own = own or {}
    common = transconductance * measure.window_noise_split(frequency, density, FINE_CYCLES * CLOCK, COMMON_HZ)[0]
    new = {}
    for cycles in (COARSE_CYCLES, FINE_CYCLES):
        chain_part = measure.window_noise_split(frequency, density, cycles * CLOCK, COMMON_HZ)[1]
        new[cycles] = transconductance * np.hypot(chain_part, own.get(cycles, 0.0))
    return new, common


def readout_from(coarse, fine, gm, paths, noise, common=0.0):
    return Readout(coarse_current=coarse, fine_current=fine, transconductance=gm,
                   threshold={cycles: path.threshold for cycles, path in paths.items()},
                   measure_current=paths[FINE_CYCLES].measure_current, noise=noise, common=common)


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


def own_noise(folder, header, netlist, supply, transconductance):
    """Input-referred window noise of the integrator op-amp and the comparator
    together, for each decision window, from .noise runs of each."""
    chain.run_block_noise(folder, header, netlist, supply)
    return {cycles: float(np.hypot(*shares))
            for cycles, shares in chain.block_window_noise(folder, transconductance).items()}


def print_noise(noise, common, gm):
    figures.emit("decision_noise_coarse_uv", 1e6 * noise[COARSE_CYCLES] / gm)
    figures.emit("decision_noise_fine_uv", 1e6 * noise[FINE_CYCLES] / gm)
    figures.emit("common_noise_uv", 1e6 * common / gm)


def agreement(arguments):
    folder, header, netlist, supply, seed, offset_mv = environment(True)
    paths, coarse, fine, gm = blocks("agreement", folder, header, netlist, supply, offset_mv)
    noise, common = decision_noise(folder, gm, own_noise(folder, header, netlist, supply, gm))
    readout = readout_from(coarse, fine, gm, paths, noise, common)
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

    # The transistors are noiseless in transient, so the noisy calibrations
    # at this offset are printed beside the agreement and gate nothing.
    noisy = spread(readout, TRIALS, seed)
    print_noise(noise, common, gm)
    figures.emit("noisy_spread_uv", 1e6 * np.std(noisy))
    figures.emit("noisy_worst_uv", 1e6 * np.max(np.abs(noisy)))
    figures.emit("noisy_apart_pct", 100 * np.mean(np.abs(noisy - model.residual) > APART_UV * 1e-6))


def range_model(folder, header, netlist, supply, noisy):
    """Block simulations at zero offset, and the model over the offset range."""
    paths, coarse, fine, gm = blocks("shares" if noisy else "range", folder, header, netlist, supply, 0.0)
    noise, common = ({COARSE_CYCLES: 0.0, FINE_CYCLES: 0.0}, 0.0)
    if noisy:
        noise, common = decision_noise(folder, gm, own_noise(folder, header, netlist, supply, gm))
    readout = readout_from(coarse, fine, gm, paths, noise, common)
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
    return Range(readout, base[:, 0], base[:, 1], low[:, 0], high[:, 1] - low[:, 1]), noise, common, gm


def offset_range(arguments):
    folder, header, netlist, supply, _, _ = environment(False)
    model, _, _, _ = range_model(folder, header, netlist, supply, noisy=False)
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

    # cal_fsm itself, in Icarus, on the same tables at every offset
    figures.emit("rtl_mismatches", rtl_mismatches(folder, model, offsets * 1e-3, results))


def shares(arguments):
    """Noisy calibrations with the offset drawn evenly over the range. The
    residual is the one that a reading right after the calibration sees."""
    folder, header, netlist, supply, seed, _ = environment(False)
    model, noise, common, gm = range_model(folder, header, netlist, supply, noisy=True)
    noisy = noisy_residuals(model, SHARE_TRIALS, seed, RANGE_LIMIT_MV * 1e-3)
    print_noise(noise, common, gm)
    figures.emit("noisy_trials", noisy.size)
    for bound in SHARE_LIMITS_UV:
        figures.emit(f"noisy_share_{bound:g}uv_pct", share_above(noisy, bound * 1e-6))
    figures.emit("noisy_worst_uv", 1e6 * np.max(np.abs(noisy)))


BENCHES = {"agreement": agreement, "range": offset_range, "shares": shares}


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
