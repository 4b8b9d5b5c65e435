# ============================================================================
# logic.py
# Logic bench and reset test of cal_fsm in Icarus
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "bench" / "logic" / "readout_model.sv"]

# Top module, its own source, and the counts that it must print
RUNS = {
    "cal_fsm_bench": (ROOT / "bench" / "logic" / "cal_fsm_bench.sv", ["failures", "checks"]),
    "cal_fsm_reset": (ROOT / "bench" / "logic" / "cal_fsm_reset.sv", ["unknown_outputs", "reset_samples"]),
}
# Counts of checks made, which must not be zero
MADE = ("checks", "reset_samples")
MINUTES = 10


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Counts from a simulation log
# ----------------------------------------------------------------------------

def counts(text, names):
    found = {}
    for name in names:
        lines = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise LogicError(f"{name} is printed {len(lines)} times, once expected")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise LogicError(f"{name} is not a count: {lines[0]!r}")
        found[name] = int(lines[0])
    for name in MADE:
        if name in found and found[name] == 0:
            raise LogicError(f"{name} is 0, so nothing was checked")
    return found


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def simulate(top, sources, folder):
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"source {source} is missing")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{compiled.stderr}")
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder,
                             timeout=60 * MINUTES)
    except subprocess.TimeoutExpired as expired:
        raise LogicError(f"{top} ran longer than {MINUTES} minutes") from expired
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {top} (exit {ran.returncode}), see {log}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = {}
        for top, (source, names) in RUNS.items():
            found.update(counts(simulate(top, [*RTL, source], folder), names))
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
