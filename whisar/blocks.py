"""Block simulations inside a command bench."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Simulator settings of the plain decks
# The sourcepath lets a deck written into the run folder include the
# project's files by the same relative paths as a plain deck.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class BlockError(Exception):
    """A block simulation that failed or did not print its figures."""


@dataclass
class Context:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    seed: int


def context_from_environment():
    """Read the run's settings that signoff passes to a command."""
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        text = os.environ.get(name)
        if not text:
            raise BlockError(f"{name} is not set")
        values[name] = text
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BlockError(f"{name} names {values[name]}, which does not exist")

    # Take the seed of the run's decks
    # signoff sets SIGNOFF_SEED empty at a point without mismatch, and its
    # header then gives ngspice its own seed, which the model takes too.
    seed_text = os.environ.get("SIGNOFF_SEED")
    if seed_text is None:
        raise BlockError("SIGNOFF_SEED is not set")
    if not seed_text:
        found = re.findall(r"^\.option\s+seed\s*=\s*(\S+)", Path(values["SIGNOFF_HEADER"]).read_text(),
                           re.IGNORECASE | re.MULTILINE)
        if len(found) != 1:
            raise BlockError(f"SIGNOFF_SEED is empty and {values['SIGNOFF_HEADER']} has "
                             f"{len(found)} .option seed lines, not one")
        seed_text = found[0]
    try:
        vdd = float(values["SIGNOFF_VDD"])
        temp = float(values["SIGNOFF_TEMP"])
        seed = int(seed_text)
    except ValueError as error:
        raise BlockError(f"unreadable setting: {error}") from None
    if seed < 1:
        raise BlockError(f"seed {seed} is not 1 or more")
    folder = Path(values["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    return Context(folder, Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]),
                   values["SIGNOFF_CORNER"], vdd, temp, seed)


def read_figures(log):
    """Return the name = number lines of an ngspice log as a dict."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def run_deck(context, deck, name, needed):
    """Run a plain deck with the run's models and cells, and return its figures.

    The deck's title line stays first, then the header and the cells, then the
    rest of the deck. Every figure in needed must be printed as a finite number.
    """
    deck = ROOT / deck
    if not deck.is_file():
        raise BlockError(f"{deck}: no such deck")
    lines = deck.read_text().splitlines()
    text = [lines[0], f".include {context.header}", f".include {context.netlist}", *lines[1:]]
    path = context.folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")

    # Run ngspice in the run folder
    log_path = context.folder / f"{name}.log"
    print(f"{name}: ngspice on {path.name}, log in {log_path}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", "-o", log_path.name, path.name], cwd=context.folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if errors:
        raise BlockError(f"{name}: ngspice reported {errors[0]!r}, see {log_path}")

    # Check the figures
    figures = read_figures(log)
    for figure in needed:
        if figure not in figures:
            raise BlockError(f"{name}: {figure} was not printed, see {log_path}")
        if not math.isfinite(figures[figure]):
            raise BlockError(f"{name}: {figure} = {figures[figure]}, see {log_path}")
    return figures
