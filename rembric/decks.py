# ============================================================================
# decks.py
# Bench decks written and run by command benches
# ============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""(?im)^[ \t]*\.inc(?:lude)?[ \t]+['"]?([^'"\s]+)['"]?[ \t]*$""")
COSIM_PATH = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')
# Any of these makes a run worthless. A measure that fails keeps its last
# value, so "failed!" is refused too.
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"failed!|no such vector|unable to open|undefined parameter|"
                    r"^too (few|many) parameters for subcircuit")


class DeckError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def flatten(path, root=ROOT, parents=()):
    """A deck's text with $ROOT set and every .include read in, relative to the including file."""
    path = Path(path).resolve()
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror}") from None
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)
    if re.search(r"(?im)^[ \t]*\.lib\b", text):
        raise DeckError(f"{path} loads models of its own")

    def inline(match):
        name = Path(match[1])
        included = (name if name.is_absolute() else path.parent / name).resolve()
        if included in (*parents, path):
            raise DeckError(f"{path} includes {included} within itself")
        return flatten(included, root, (*parents, path)).rstrip("\n")

    return INCLUDE.sub(inline, text)


def edit(text, edits):
    for old, new in edits:
        if text.count(old) != 1:
            raise DeckError(f"the template holds '{old}' {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def link_logic(text, folder):
    """ngspice lowers the case of a sim_args path, and Icarus then hangs on a
    file that is not there, so the logic is linked into the run folder."""

    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise DeckError(f"the logic {target} is not built (make rtl)")
        place = Path(folder) / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{place.name}{match[3]}"

    return COSIM_PATH.sub(link, text)


def bench_deck(title, template, header, netlist, offset_mv, edits=()):
    """Header, cells and template, with the header's parameters and the
    bridge offset set again after the template's own defaults."""
    body = edit(flatten(template), edits).split("\n", 1)[1]
    body = re.sub(r"(?im)^\.end[ \t]*$", "", body)
    parameters = [line for line in header.splitlines() if line.lower().startswith(".param")]
    return "\n".join([title, header.rstrip("\n"), f".include {netlist}", body.rstrip("\n"),
                      *parameters, f".param offset_mv={offset_mv:g}", ".end", ""])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder, name, text):
    """Run one deck in folder with ngspice and return its output.

    The output is kept beside the deck, and any error in it fails the run.
    """
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(link_logic(text, folder))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = Path(folder) / f"{name}.log"
    log.write_text(output)
    if result.returncode != 0 or FAILED.search(output):
        raise DeckError(f"ngspice failed on {deck.name}, see {log}")
    return result.stdout
