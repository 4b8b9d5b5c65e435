# ============================================================================
# decks.py
# Bench decks written and run by command benches
# ============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FAILED = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|singular matrix|Timestep too small|"
                    r"Unable to open input file|^Undefined parameter|^Too (few|many) parameters for subcircuit")


class DeckError(RuntimeError):
    pass


def inline(path, seen=()):
    """A deck's lines with every .include replaced by the file's own lines.

    Relative includes are taken from the including file's folder, and $ROOT
    becomes the project's root, as signoff does for its plain decks.
    """
    path = Path(path).resolve()
    if path in seen:
        raise DeckError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not match[1].startswith("/"):
            lines += inline(path.parent / match[1], seen + (path,))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def body(path, **values):
    """A plain bench deck without its title and its .end, so that it can follow
    a header. The parameters given come after the deck's own defaults, and
    ngspice keeps the last value of a parameter.
    """
    lines = [line for line in inline(path)[1:] if line.strip().lower() != ".end"]
    return lines + [f".param {name} = {value}" for name, value in values.items()]


def run(folder, name, text):
    """Run one deck in folder with ngspice and return its output.

    The output is kept beside the deck, and any error in it fails the run.
    """
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = Path(folder) / f"{name}.log"
    log.write_text(output)
    if result.returncode != 0 or FAILED.search(output):
        raise DeckError(f"ngspice failed on {deck.name}, see {log}")
    return result.stdout
