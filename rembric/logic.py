# ============================================================================
# logic.py
# Logic bench, reset test and table-driven calibrations of cal_fsm
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_FOLDER = ROOT / "rtl"
BENCH = ROOT / "bench" / "logic"
DESIGN = RTL_FOLDER / "cal_fsm.sv"
MODEL = BENCH / "readout_model.sv"
CONFIG = ROOT / "flow" / "config.mk"

# The kit's cell models, functional with a unit delay, so that a register
# without reset shows as an unknown
CELL_FOLDER = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")
REGISTER = re.compile(r"^\s*sky130_fd_sc_hd__(?:df|ed|sdf)\w*\s+\S+\s*\(", re.MULTILINE)

BENCH_COUNTS = ["failures", "checks", "calibration_cycles", "gain_trim_cycles", "recovered_fine_decisions"]
RESET_COUNTS = ["unknown_outputs", "reset_samples", "failures", "checks"]

# Counts of checks made, which must not be zero
MADE = ("checks", "reset_samples")
MINUTES = 10
SYNTHESIS_MINUTES = 5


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

def simulate(top, sources, folder, include=(), defines=(), label=None, arguments=()):
    label = label or top
    image = folder / f"{label}.vvp"
    log = folder / f"{label}.log"
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"source {source} is missing")
    options = [f"-I{path}" for path in include] + [f"-D{define}" for define in defines]
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {label}:\n{compiled.stderr}")
    try:
        ran = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, cwd=folder,
                             timeout=60 * MINUTES)
    except subprocess.TimeoutExpired as expired:
        raise LogicError(f"{label} ran longer than {MINUTES} minutes") from expired
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {label} (exit {ran.returncode}), see {log}")
    return ran.stdout


# ----------------------------------------------------------------------------
# Netlist from the flow's synthesis
# ----------------------------------------------------------------------------

def registers(netlist_text):
    return len(REGISTER.findall(netlist_text))


def synthesise(folder):
    """cal_fsm through the synthesis step of the kit's OpenROAD flow, with the
    flow's own configuration. Returns the netlist."""
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise LogicError("FLOW_HOME must name the OpenROAD flow")
    work = folder / "synthesis"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = folder / "synthesis.log"
    with open(log, "w") as output:
        try:
            done = subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                                   f"WORK_HOME={work}", "NUM_CORES=1", "synth"],
                                  stdout=output, stderr=subprocess.STDOUT, cwd=work,
                                  env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"), timeout=60 * SYNTHESIS_MINUTES)
        except subprocess.TimeoutExpired as expired:
            raise LogicError(f"synthesis ran longer than {SYNTHESIS_MINUTES} minutes, see {log}") from expired
    if done.returncode != 0:
        raise LogicError(f"synthesis failed (exit {done.returncode}), see {log}")
    netlist = work / "results" / "sky130hd" / "cal_fsm" / "base" / "1_2_yosys.v"
    if not netlist.is_file():
        raise LogicError(f"synthesis left no {netlist.name}")
    return netlist


def cell_models():
    kit = os.environ.get("PDK_ROOT", "")
    if not kit:
        raise LogicError("PDK_ROOT must name the kit")
    return [Path(kit) / CELL_FOLDER / name for name in CELL_MODELS]


# ----------------------------------------------------------------------------
# Calibrations on tabulated currents
# ----------------------------------------------------------------------------

CODES = 128
CALIBRATION = re.compile(r"^calibration (\d+) (\d+) (\d+) ([01])$", re.MULTILINE)


def per_offset(value, count, name):
    """A threshold given once for every offset, or once per offset."""
    if isinstance(value, (int, float)):
        return [float(value)] * count
    values = [float(item) for item in value]
    if len(values) != count:
        raise LogicError(f"{name} has {len(values)} values for {count} offsets")
    return values


def table_lines(coarse_by_offset, fine_by_offset, threshold_coarse, threshold_fine):
    coarse_by_offset = [list(map(float, table)) for table in coarse_by_offset]
    fine_by_offset = [list(map(float, table)) for table in fine_by_offset]
    count = len(coarse_by_offset)
    if count == 0 or len(fine_by_offset) != count:
        raise LogicError(f"{count} coarse tables and {len(fine_by_offset)} fine tables")
    thresholds = list(zip(per_offset(threshold_coarse, count, "threshold_coarse"),
                          per_offset(threshold_fine, count, "threshold_fine")))
    lines = [str(count)]
    for index, (coarse, fine) in enumerate(zip(coarse_by_offset, fine_by_offset)):
        for name, table in (("coarse", coarse), ("fine", fine)):
            if len(table) != CODES:
                raise LogicError(f"the {name} table of offset {index} has {len(table)} codes, {CODES} expected")
        values = [*thresholds[index], *coarse, *fine]
        if not all(math.isfinite(value) for value in values):
            raise LogicError(f"offset {index} has a value that is not finite")
        lines.append(" ".join(f"{value:.12e}" for value in values))
    return lines


def read_calibrations(text, count):
    found = [tuple(int(field) for field in line) for line in CALIBRATION.findall(text)]
    if [row[0] for row in found] != list(range(count)):
        raise LogicError(f"the table readout printed {len(found)} calibrations in order, {count} expected")
    done = re.findall(r"^calibrations = (\d+)$", text, re.MULTILINE)
    if done != [str(count)]:
        raise LogicError("the table readout did not finish its calibrations")
    return [row[1:] for row in found]


def rtl_calibrations(folder, coarse_by_offset, fine_by_offset, threshold_coarse, threshold_fine):
    """cal_fsm's codes for each offset, from tabulated chain currents.

    coarse_by_offset holds, for each offset, the current in A at every coarse
    code with the fine code at FINE_HOLD, and fine_by_offset the current at
    every fine code with the coarse code held. A decision keeps its trial when
    the mean current over its window lies below the window's threshold (the
    4-cycle coarse or the 10-cycle fine one). Returns (coarse, fine,
    cal_error) for each offset.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = table_lines(coarse_by_offset, fine_by_offset, threshold_coarse, threshold_fine)
    tables = folder / "tables.txt"
    tables.write_text("\n".join(lines) + "\n")
    text = simulate("table_readout", [DESIGN, BENCH / "table_readout.sv"], folder, [RTL_FOLDER],
                    arguments=[f"+tables={tables}"])
    return read_calibrations(text, int(lines[0]))


# ----------------------------------------------------------------------------
# Logic bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    include = [RTL_FOLDER]
    reset_bench = BENCH / "cal_fsm_reset.sv"
    try:
        bench = counts(simulate("cal_fsm_bench", [DESIGN, MODEL, BENCH / "cal_fsm_bench.sv"], folder, include),
                       BENCH_COUNTS)
        rtl = counts(simulate("cal_fsm_reset", [DESIGN, MODEL, reset_bench], folder, include,
                              label="cal_fsm_reset_rtl"), RESET_COUNTS)
        netlist = synthesise(folder)
        flops = registers(netlist.read_text())
        if flops == 0:
            raise LogicError(f"{netlist} holds no register")
        gates = counts(simulate("cal_fsm_reset", [*cell_models(), netlist, MODEL, reset_bench], folder, include,
                                CELL_DEFINES, label="cal_fsm_reset_gates"), RESET_COUNTS)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    figures = {
        "failures":                 bench["failures"] + rtl["failures"] + gates["failures"],
        "unknown_outputs":          rtl["unknown_outputs"] + gates["unknown_outputs"],
        "bench_failures":           bench["failures"],
        "reset_failures_rtl":       rtl["failures"],
        "reset_failures_gates":     gates["failures"],
        "unknown_outputs_rtl":      rtl["unknown_outputs"],
        "unknown_outputs_gates":    gates["unknown_outputs"],
        "checks":                   bench["checks"] + rtl["checks"] + gates["checks"],
        "reset_samples":            rtl["reset_samples"] + gates["reset_samples"],
        "calibration_cycles":       bench["calibration_cycles"],
        "gain_trim_cycles":         bench["gain_trim_cycles"],
        "recovered_fine_decisions": bench["recovered_fine_decisions"],
        "netlist_registers":        flops,
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
