# ============================================================================
# constants.py
# Design constants read from rembric_constants.svh
# ============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "rembric_constants.svh"

NAMES = ("CODE_BITS", "GAIN_BITS", "FINE_SEGMENT", "FINE_HOLD", "COARSE_FIRST", "FINE_FIRST", "GAIN_FIRST",
         "RESET_CYCLES", "COARSE_WINDOW", "FINE_WINDOW", "GAIN_WINDOW", "FINE_MOVE_COUNT")
FIELD_BITS = 8

SCALAR = re.compile(r"localparam int (\w+)\s*=\s*(\d+);")
MOVES = re.compile(r"localparam logic \[FINE_MOVE_COUNT \* 8 - 1 : 0\] FINE_MOVES\s*=\s*\{([^}]*)\};")
FIELD = re.compile(r"8'd(\d+)")


class ConstantsError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def parse(text):
    """Every constant of the file as an int, and FINE_MOVES as a list.

    A declaration that is not in the expected form, a name given twice, an
    unknown name or a missing one fails.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split("//")[0].strip()
        if not code:
            continue
        scalar = SCALAR.fullmatch(code)
        moves = MOVES.fullmatch(code)
        if scalar:
            name, value = scalar.group(1), int(scalar.group(2))
        elif moves:
            fields = [field.strip() for field in moves.group(1).split(",")]
            matched = [FIELD.fullmatch(field) for field in fields]
            if not all(matched):
                raise ConstantsError(f"line {number}: FINE_MOVES holds a field that is not 8'dN: {line.strip()!r}")
            name, value = "FINE_MOVES", [int(field.group(1)) for field in matched]
        else:
            raise ConstantsError(f"line {number} is not a constant in the expected form: {line.strip()!r}")
        if name not in NAMES and name != "FINE_MOVES":
            raise ConstantsError(f"line {number}: unknown constant {name}")
        if name in found:
            raise ConstantsError(f"line {number}: {name} is given twice")
        found[name] = value

    missing = [name for name in (*NAMES, "FINE_MOVES") if name not in found]
    if missing:
        raise ConstantsError(f"missing constants: {', '.join(missing)}")
    check(found)
    return found


def check(values):
    """Relations that the RTL relies on."""
    moves = values["FINE_MOVES"]
    if len(moves) != values["FINE_MOVE_COUNT"]:
        raise ConstantsError(f"FINE_MOVES has {len(moves)} moves and FINE_MOVE_COUNT is {values['FINE_MOVE_COUNT']}")
    if any(not 0 < move < 2 ** FIELD_BITS for move in moves):
        raise ConstantsError(f"a fine move is outside 1 to {2 ** FIELD_BITS - 1}: {moves}")
    codes = 2 ** values["CODE_BITS"]
    if not 0 <= values["FINE_HOLD"] < codes:
        raise ConstantsError(f"FINE_HOLD = {values['FINE_HOLD']} is not a code")
    if not 0 < values["FINE_FIRST"] < codes:
        raise ConstantsError(f"FINE_FIRST = {values['FINE_FIRST']} is not a code inside 1 to {codes - 1}")
    if values["COARSE_FIRST"] != codes // 2:
        raise ConstantsError("COARSE_FIRST must be the top bit of the code, where the binary search starts")
    if values["GAIN_FIRST"] != 2 ** (values["GAIN_BITS"] - 1):
        raise ConstantsError("GAIN_FIRST must be the top bit of the gain code, where the binary search starts")
    if values["FINE_WINDOW"] % 2:
        raise ConstantsError("FINE_WINDOW must be even, because each half holds one fine code")


def load(path=SOURCE):
    path = Path(path)
    if not path.is_file():
        raise ConstantsError(f"{path} is missing")
    return parse(path.read_text())


# ----------------------------------------------------------------------------
# SPICE parameters
# ----------------------------------------------------------------------------

def spice(values, source=SOURCE):
    lines = [f"* constants.spice, written by rembric/constants.py from {Path(source).name}"]
    width = max(len(name) for name in values) + 2
    for name, value in values.items():
        if name == "FINE_MOVES":
            for index, move in enumerate(value):
                lines.append(f".param {f'FINE_MOVE_{index}':<{width}} = {move}")
        else:
            lines.append(f".param {name:<{width}} = {value}")
    return "\n".join(lines) + "\n"


def spice_params(text):
    """Values of the .param lines of a constants.spice, FINE_MOVE_n gathered into FINE_MOVES."""
    found = {}
    moves = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        matched = re.fullmatch(r"\.param (\w+)\s*=\s*(\d+)", line.strip())
        if not matched:
            raise ConstantsError(f"not a .param line: {line!r}")
        name, value = matched.group(1), int(matched.group(2))
        index = re.fullmatch(r"FINE_MOVE_(\d+)", name)
        if index:
            moves[int(index.group(1))] = value
        else:
            found[name] = value
    if moves:
        if sorted(moves) != list(range(len(moves))):
            raise ConstantsError(f"fine moves are not numbered from 0: {sorted(moves)}")
        found["FINE_MOVES"] = [moves[index] for index in range(len(moves))]
    return found


# ----------------------------------------------------------------------------
# Values for Python
# ----------------------------------------------------------------------------

VALUES = load()
CODE_BITS = VALUES["CODE_BITS"]
GAIN_BITS = VALUES["GAIN_BITS"]
FINE_SEGMENT = VALUES["FINE_SEGMENT"]
FINE_HOLD = VALUES["FINE_HOLD"]
COARSE_FIRST = VALUES["COARSE_FIRST"]
FINE_FIRST = VALUES["FINE_FIRST"]
GAIN_FIRST = VALUES["GAIN_FIRST"]
RESET_CYCLES = VALUES["RESET_CYCLES"]
COARSE_WINDOW = VALUES["COARSE_WINDOW"]
FINE_WINDOW = VALUES["FINE_WINDOW"]
GAIN_WINDOW = VALUES["GAIN_WINDOW"]
FINE_MOVES = tuple(VALUES["FINE_MOVES"])


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "spice":
        print("usage: python3 -m rembric.constants spice OUTPUT", file=sys.stderr)
        return 2
    output = Path(arguments[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(spice(VALUES))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
