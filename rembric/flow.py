# ============================================================================
# flow.py
# cal_fsm through the OpenROAD flow, violations and slack
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "cal_fsm.sdc"
SLACK = ROOT / "flow" / "slack.tcl"
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")
MINUTES = 20

# Slack above this many ns means that no path was timed.
UNTIMED_NS = 1e6


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def route_violations(log_text, report_text):
    """Violations left by the last pass of detailed routing.

    The router prints a count after each pass, so the last one is taken. Its
    report lists each violation left, and the two must agree.
    """
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log_text, re.MULTILINE)
    if not counts:
        raise FlowError("the routing log has no count of violations")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"the last count of violations is not a number: {counts[-1]!r}")
    found = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != found:
        raise FlowError(f"the routing log counts {found} violations and its report lists {listed}")
    return found


SLACKS = ("setup_slack_ns", "hold_slack_ns", "recovery_slack_ns", "removal_slack_ns", "reset_bound_slack_ns")


def slacks(text):
    """Worst slack in ns of each kind from one run of slack.tcl."""
    found = {}
    for name in SLACKS:
        lines = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{name} is printed {len(lines)} times, once expected")
        try:
            value = float(lines[0])
        except ValueError as error:
            raise FlowError(f"{name} is not a number: {lines[0]!r}") from error
        if not abs(value) < UNTIMED_NS:
            raise FlowError(f"{name} is {lines[0]}, so no path was timed")
        found[name] = value
    return found


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run(command, log, cwd, environment, minutes):
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd, env=environment,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired as expired:
            raise FlowError(f"{command[0]} ran longer than {minutes} minutes, see {log}") from expired
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {done.returncode}), see {log}")
    return Path(log).read_text(errors="replace")


def liberty_files(environment):
    # make expands the corner's Liberty list exactly as the flow does.
    rules = f"include {CONFIG}\nlibs:\n\t@echo $(SLOW_LIB_FILES)\n\t@echo $(FAST_LIB_FILES)\n"
    done = subprocess.run(["make", "-s", "-f", "-", "libs"], input=rules, capture_output=True, text=True,
                          env=environment)
    lines = done.stdout.split("\n")
    if done.returncode != 0 or len(lines) < 2:
        raise FlowError(f"the Liberty files could not be read from {CONFIG}: {done.stderr}")
    files = dict(zip(CORNERS, lines[:2]))
    for corner, path in files.items():
        if len(path.split()) != 1 or not Path(path).is_file():
            raise FlowError(f"the {corner} corner's Liberty file {path!r} is not one file")
    return files


def main():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            print(f"flow: {tool} is not installed", file=sys.stderr)
            return 1
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file() or not os.environ.get("PDK_ROOT"):
        print("flow: FLOW_HOME and PDK_ROOT must name the OpenROAD flow and the kit", file=sys.stderr)
        return 1

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # The flow runs in a folder of its own and writes nothing beside its
    # scripts, and one or two threads keep it to a share of the machine.
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    results = work / "results" / "sky130hd" / "cal_fsm" / "base"
    try:
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             "NUM_CORES=1", "finish"], folder / "orfs.log", work, environment, MINUTES)
        logs = work / "logs" / "sky130hd" / "cal_fsm" / "base"
        reports = work / "reports" / "sky130hd" / "cal_fsm" / "base"
        figures = {"route_violations": route_violations((logs / "5_2_route.log").read_text(),
                                                        (reports / "5_route_drc.rpt").read_text())}
        for corner, liberty in liberty_files(environment).items():
            corner_environment = dict(environment, FLOW_LIBERTY=liberty, FLOW_ODB=str(results / "6_final.odb"),
                                      FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC))
            for path in (results / "6_final.odb", results / "6_final.spef"):
                if not path.is_file():
                    raise FlowError(f"the flow left no {path.name}")
            text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK)],
                       folder / f"slack_{corner}.log", folder, corner_environment, 5)
            for name, value in slacks(text).items():
                figures[name.replace("_ns", f"_{corner}_ns")] = value
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
