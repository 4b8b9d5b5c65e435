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
# Flicker below about 1 kHz is common to a calibration and the reading after
# it, so the chain's noise is also given split there.
NOISE_CORNER = 1e3
CLOCK = 1e-6
WINDOW_CYCLES = (4, 10)
# The integrator's capacitance is read from its transimpedance here.
CAPACITANCE_FREQUENCY = 1e4
# The comparator's preamp gain is read here, between the stores' high-pass
# corner and the preamp's bandwidth.
PREAMP_GAIN_FREQUENCY = 1e4
# Noiseless resistors give the integrator's summing node and the comparator's
# stores a DC level, and must outweigh ngspice's gmin of 1 pS. Their corners
# (about 25 Hz and 80 Hz) lie where a difference of samples 11 us apart
# weighs under 1e-4.
SUM_HOLD_RESISTANCE = 1e9
STORE_HOLD_RESISTANCE = 1e10
COMPARATOR_STORES = ("ga", "gb", "la", "lb")
GAIN_CODE_RESET = 32
# The preamp's output and the ADC's sample reach past 10 MHz, so the block
# runs go on to 1 GHz.
BLOCK_NOISE_STOP = 1e9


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
        lines += noise_lines()

    return "\n".join(lines)


def noise_lines():
    """A .noise run of the chain that writes both spectra, so that the output
    noise can be referred to the input by the chain's DC gain."""
    return ["alter @vsignal[acmag] = 1",
            f"noise v(sense) vsignal dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
            "setplot previous", "wrdata input_noise.txt inoise_spectrum onoise_spectrum"]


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
    NOISE_START to 1 MHz at 10 points a decade or more.

    A run that wrote the output noise beside the input noise is referred to
    the input by the gain at its lowest frequency. The integrator sums the
    chain's output current at every frequency, while the chain's own gain
    falls above about 100 kHz, so the input noise that ngspice refers point
    by point overstates the window noise there.
    """
    path = Path(folder) / "input_noise.txt"
    try:
        columns = np.loadtxt(path, ndmin=2).shape[1]
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if columns == 4:
        values = table(folder, "input_noise", 4)
        if not np.allclose(values[:, 0], values[:, 2]):
            raise measure.MeasureError("the input and output noise of the run differ in frequency")
        frequency, density = values[:, 0], referred_by_dc_gain(values[:, 1], values[:, 3])
    else:
        values = table(folder, "input_noise", 2)
        frequency, density = values[:, 0], values[:, 1]
    if not frequency[0] <= NOISE_START * 1.001 or not frequency[-1] >= 1e6:
        raise measure.MeasureError(f"the noise run spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                                   f"not {NOISE_START:g} Hz to 1 MHz")
    decades = np.log10(frequency[-1] / frequency[0])
    if frequency.size < 10 * decades:
        raise measure.MeasureError(f"{frequency.size} noise points over {decades:.1f} decades, under 10 a decade")
    return frequency, density


def referred_by_dc_gain(input_density, output_density):
    """Output noise over the gain at the first point, which must hold flat
    over the first three points."""
    if np.any(input_density[:3] <= 0):
        raise measure.MeasureError("the noise run has no input noise at its lowest frequencies")
    gain = output_density[:3] / input_density[:3]
    if not gain[0] > 0 or np.ptp(gain) > 1e-3 * gain[0]:
        raise measure.MeasureError("the chain's gain is not flat at the lowest noise frequencies")
    return output_density / gain[0]


# ----------------------------------------------------------------------------
# Integrator op-amp and comparator noise
# ----------------------------------------------------------------------------

def subckt_pins(netlist, name):
    """Pins of one subcircuit in a netlist file."""
    text = Path(netlist).read_text(errors="replace").replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise measure.MeasureError(f"{netlist} holds no subcircuit {name}")


def subckt_nodes(netlist, name):
    """Every node named in the body of one subcircuit."""
    text = Path(netlist).read_text(errors="replace").replace("\n+", " ")
    inside, nodes = False, set()
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            nodes.update(word for word in words[2:] if "=" not in word)
        elif inside and words[0] == ".ends":
            return nodes
        elif inside and not words[0].startswith(("*", ".")):
            nodes.update(word for word in words[1:] if "=" not in word)
    raise measure.MeasureError(f"{netlist} holds no subcircuit {name}")


def switch_connections(netlist, supply):
    """integrator_switches' pins as wired in the integrator, with the gain
    code (pins g5 to g0, where a trim array exists) at its reset value."""
    known = {"vdd": "vdd", "vss": "0", "iout": "iout", "sum": "sum", "vout": "vout", "vref": "vref",
             "rst": "rst", "intg": "intg"}
    nodes, bits = [], []
    for pin in subckt_pins(netlist, "integrator_switches"):
        if pin in known:
            nodes.append(known[pin])
        elif len(pin) == 2 and pin[0] == "g" and pin[1].isdigit():
            nodes.append(pin)
            bits.append(f"v{pin} {pin} 0 {supply if GAIN_CODE_RESET >> int(pin[1]) & 1 else 0}")
        else:
            raise measure.MeasureError(f"integrator_switches has a pin {pin} that the noise deck cannot wire")
    return nodes, bits


def block_noise_deck(kind, header, netlist, supply):
    """A .noise deck of the integrator op-amp or the comparator's preamp, in
    the state in which it meets a decision's or a reading's noise."""
    lines = [f"Rembric {kind} noise", f".include {header}", f".include {netlist}",
             f".include {ROOT}/bench/fixture.spice", "",
             "vsupply vdd 0 dc {vdd}", "vvref vref_drive 0 {vref}", "rvref vref_drive vref 1k",
             "xbias vdd 0 ib_fca ib_fcb ib_fcr ib_fol ib_int ib_cmp bias_generator"]
    if kind == "integrator":
        nodes, bits = switch_connections(netlist, supply)
        # Integrating, with iout from a noiseless current source. The
        # comparator and the ADC load vout as in the readout, and the ADC
        # reads its own sampling capacitor.
        lines += ["xamp vdd 0 vref sum vout ib_int two_stage_ota",
                  f"xswitches {' '.join(nodes)} integrator_switches", *bits,
                  "xcmp vdd 0 vout vref az latch cmp ib_cmp comparator", "xadc vout adc 0 adc_load",
                  "vrst rst 0 0", f"vintg intg 0 {supply}", f"vaz az 0 {supply}", "vlatch latch 0 0",
                  "iin iout 0 dc 0 ac 1", f"rhold sum vout {SUM_HOLD_RESISTANCE:g} noisy=0"]
        output, source = "v(adc)", "iin"
    elif kind == "comparator":
        missing = set(COMPARATOR_STORES + ("vcm",)) - subckt_nodes(netlist, "comparator")
        if missing:
            raise measure.MeasureError(f"the comparator has no node {', '.join(sorted(missing))}")
        # Auto-zero released and the latch in precharge, the input at the
        # stored level
        lines += ["vin cin 0 dc {vref} ac 1", "xcmp vdd 0 cin vref az latch cmp ib_cmp comparator",
                  "vaz az 0 0", "vlatch latch 0 0",
                  *(f"rhold_{node} xcmp.{node} xcmp.vcm {STORE_HOLD_RESISTANCE:g} noisy=0" for node in COMPARATOR_STORES)]
        output, source = "v(xcmp.la, xcmp.lb)", "vin"
    else:
        raise ValueError(kind)
    lines += [".control", "set num_threads=1",
              f"noise {output} {source} dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {BLOCK_NOISE_STOP:g} 1",
              "setplot previous", f"wrdata {kind}_noise.txt onoise_spectrum inoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def run_block_noise(folder, header, netlist, supply):
    """Runs the integrator's and the comparator's noise decks in folder."""
    for kind in ("integrator", "comparator"):
        decks.run(folder, f"{kind}_noise", block_noise_deck(kind, header, netlist, supply))


def block_spectra(folder, kind):
    """Frequency, output noise density and the output's transfer from the deck's source."""
    values = table(folder, f"{kind}_noise", 4)
    if not np.allclose(values[:, 0], values[:, 2]):
        raise measure.MeasureError(f"the {kind} run's spectra differ in frequency")
    frequency, output, referred = values[:, 0], values[:, 1], values[:, 3]
    if not frequency[0] <= NOISE_START * 1.001 or not frequency[-1] >= BLOCK_NOISE_STOP * 0.999:
        raise measure.MeasureError(f"the {kind} run spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    if np.any(referred <= 0):
        raise measure.MeasureError(f"the {kind} run has a point without input noise")
    return frequency, output, output / referred


def at_frequency(frequency, values, point):
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(values))))


def integrator_capacitance(folder):
    """C_int as the integrator sees it, from its transimpedance at 10 kHz."""
    frequency, _, transimpedance = block_spectra(folder, "integrator")
    return 1 / (2 * np.pi * CAPACITANCE_FREQUENCY * at_frequency(frequency, transimpedance, CAPACITANCE_FREQUENCY))


def block_output_noise(folder, kind, cycles):
    """Rms noise of one block left in a decision or reading of cycles window
    cycles, at the block's output (vout or the latch input).

    Auto-zero ends half way through the cycle before the window and the latch
    strobes half way into the cycle after it, and the ADC samples the held
    reset level and the held end a window and a cycle apart, so the block's
    noise enters as the difference of two samples cycles + 1 cycles apart.
    """
    frequency, output, _ = block_spectra(folder, kind)
    return measure.sampled_difference_noise(frequency, output, (cycles + 1) * CLOCK)


def integrator_window_noise(folder, cycles, transconductance):
    """The integrator op-amp's noise over a window of cycles clock cycles,
    referred to the bridge input through the chain's transconductance (A/V)."""
    gain = transconductance * cycles * CLOCK / integrator_capacitance(folder)
    return block_output_noise(folder, "integrator", cycles) / gain


def comparator_window_noise(folder, cycles, transconductance):
    """The comparator preamp's noise over a window of cycles clock cycles,
    referred to the bridge input. The charge that the output stores sample
    when auto-zero ends stays under 0.2 uV there and is left out."""
    frequency, _, preamp = block_spectra(folder, "comparator")
    at_input = block_output_noise(folder, "comparator", cycles) / at_frequency(frequency, preamp,
                                                                             PREAMP_GAIN_FREQUENCY)
    gain = transconductance * cycles * CLOCK / integrator_capacitance(folder)
    return at_input / gain


def block_window_noise(folder, transconductance):
    """Input-referred noise of the integrator op-amp and of the comparator
    for each decision window, as {cycles: (integrator, comparator)} in V rms."""
    return {cycles: (integrator_window_noise(folder, cycles, transconductance),
                     comparator_window_noise(folder, cycles, transconductance)) for cycles in WINDOW_CYCLES}


def noise_figures(folder, transconductance):
    """Window noise of the chain from each lower band edge, its white and
    flicker shares and its split at NOISE_CORNER, and the integrator op-amp's
    and comparator's own noise, which adds to every edge's figure."""
    frequency, density = noise_table(folder)
    cycles = round(WINDOW / CLOCK)
    integrator = integrator_window_noise(folder, cycles, transconductance)
    comparator = comparator_window_noise(folder, cycles, transconductance)
    result = {}
    for name, edge in NOISE_EDGES.items():
        band = frequency >= edge * 0.999
        chain_share = measure.window_noise(frequency[band], density[band], WINDOW)
        result[name] = 1e6 * measure.root_sum_square(chain_share, integrator, comparator)
    chain_share = measure.window_noise(frequency, density, WINDOW)
    floor, white, flicker = measure.white_and_flicker(frequency, density, WINDOW)
    below, above = measure.window_noise_split(frequency, density, WINDOW, NOISE_CORNER)
    return result | {
        "input_noise_chain_uv": 1e6 * chain_share,
        "input_noise_white_uv": 1e6 * white,
        "input_noise_flicker_uv": 1e6 * flicker,
        "input_noise_white_density_nv": 1e9 * floor,
        "input_noise_below_1khz_uv": 1e6 * below,
        "input_noise_above_1khz_uv": 1e6 * above,
        "input_noise_integrator_uv": 1e6 * integrator,
        "input_noise_comparator_uv": 1e6 * comparator,
        "integrator_capacitance_pf": 1e12 * integrator_capacitance(folder),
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
        if arguments.kind == "noise":
            run_block_noise(folder, header, netlist, supply)
    except (decks.DeckError, measure.MeasureError) as error:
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
            gm = transconductance(folder)
            result = {"gm_us": 1e6 * gm, **noise_figures(folder, gm)}
        for name, value in result.items():
            figures.emit(name, value)
    except (figures.FigureError, measure.MeasureError) as error:
        print(f"chain {arguments.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
