# ============================================================================
# drift.py
# Held-code residual offset at the temperature ends
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from rembric import figures, measure, post
from rembric.decks import FAILED, DeckError, link_logic
from rembric.decks import bench_deck as deck

ROOT = Path(__file__).resolve().parent.parent
CALIBRATION_DECK = ROOT / "bench" / "calibrate.sp"
HELD_DECK = ROOT / "bench" / "held.sp"
TEMPERATURES = {"cold": -40, "hot": 85}

# The held-code deck loads the calibrated code, and its two windows read 0
# and 1 mV of signal, as the calibrate deck's do.
HELD_BITS = [f"held_bit{index}_v" for index in range(13, -1, -1)]
HELD_EDITS = [
    ("pwl(0 -2m 17.5u -2m 17.6u 2m)", "pwl(0 0 17.5u 0 17.6u 1m)"),
    ('echo "step_mv = 4"',            'echo "step_mv = 1"'),
    ("save v(adc) v(ref_valid) v(valid)",
     "save v(adc) v(ref_valid) v(valid) " + " ".join(f"v(code_out{index})" for index in range(13, -1, -1))),
]
HELD_NAMES = ["level_low_v", "hold_low_v", "level_high_v", "hold_high_v", "step_mv"]

TEMPERATURE_LINE = re.compile(r"(?im)^\.temp[ \t]+(\S+)[ \t]*$")
ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def at_temperature(header, temperature):
    text, count = TEMPERATURE_LINE.subn(f".temp {temperature:g}", header)
    if count != 1:
        raise DeckError(f"the header sets the temperature {count} times, not once")
    return text


def header_temperature(header):
    found = TEMPERATURE_LINE.findall(header)
    if len(found) != 1:
        raise DeckError(f"the header sets the temperature {len(found)} times, not once")
    return float(found[0])


def held_edits(code):
    read_back = [f"meas tran {name} find v(code_out{index}) at=$&hold_high_t"
                 for name, index in zip(HELD_BITS, range(13, -1, -1))]
    return [*HELD_EDITS, (".param load_code = 8256", f".param load_code = {code}"),
            (".endc", "\n".join([*read_back, ".endc"]))]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def check_log(text, temperature):
    """The log of one run, refused on any ngspice error or a run at another temperature."""
    failure = FAILED.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
        raise DeckError(f"ngspice: {line}")
    used = {float(value) for value in ANALYSIS_TEMPERATURE.findall(text)}
    if not used:
        raise DeckError("ngspice ran no analysis")
    if any(abs(value - temperature) > 0.01 for value in used):
        raise DeckError(f"the run was at {sorted(used)} C, not {temperature:g} C")
    return figures.parse(text)


def simulate(folder, name, text, temperature):
    folder = Path(folder)
    path = folder / f"drift_{name}.sp"
    path.write_text(link_logic(text, folder))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"drift_{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise DeckError(f"ngspice exited with {run.returncode}, see {log}")
    try:
        return check_log(run.stdout + run.stderr, temperature)
    except DeckError as error:
        raise DeckError(f"{error}, see {log}") from None


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def held(found, supply, code):
    """Signed input-referred offset and gain of a run with the code loaded."""
    values = dict(zip(HELD_NAMES, figures.require(found, HELD_NAMES)))
    loaded = measure.code_from_bits(figures.require(found, HELD_BITS), supply)
    if loaded != code:
        raise measure.MeasureError(f"code {loaded} was held, not the calibrated {code}")
    return measure.offset_and_gain(values["level_low_v"], values["hold_low_v"], values["level_high_v"],
                                   values["hold_high_v"], values["step_mv"] * 1e-3)


def drift(calibrated, moved):
    """Figures of the bench from the calibration's and the held runs' results.

    moved maps each end (cold, hot) to its signed offset and gain.
    """
    result = {name: calibrated[name] for name in
              ("coarse_code", "fine_code", "cal_error", "residual_uv", "residual_signed_uv", "step_gain")}
    for end in TEMPERATURES:
        offset, gain = moved[end]
        result |= {
            f"{end}_residual_uv":        abs(offset) * 1e6,
            f"{end}_residual_signed_uv": offset * 1e6,
            f"{end}_shift_uv":           offset * 1e6 - calibrated["residual_signed_uv"],
            f"{end}_gain":               gain,
        }
    return result


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        offset_mv = float(os.environ["SIGNOFF_OFFSET_MV"])
    except (KeyError, ValueError, OSError) as error:
        print(f"drift: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        start = header_temperature(header)
        text = deck(f"Rembric drift, calibration at {start:g} C", CALIBRATION_DECK, header, netlist, offset_mv)
        calibrated = post.calibration(simulate(folder, "calibrate", text, start), supply)
        code = int(calibrated["coarse_code"]) * 128 + int(calibrated["fine_code"])

        moved = {}
        for end, temperature in TEMPERATURES.items():
            text = deck(f"Rembric drift, code {code} held at {temperature:g} C", HELD_DECK,
                        at_temperature(header, temperature), netlist, offset_mv, held_edits(code))
            moved[end] = held(simulate(folder, end, text, temperature), supply, code)

        for name, value in drift(calibrated, moved).items():
            figures.emit(name, value)
    except (DeckError, figures.FigureError, measure.MeasureError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
