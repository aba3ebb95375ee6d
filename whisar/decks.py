"""Plain ngspice decks of the convert bench."""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from whisar.blocks import ROOT, SPICEINIT, BlockError, context_from_environment

BENCH = "benches/convert.sp"
VIN_LSB = 127.5

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s+([A-Za-z_][A-Za-z_0-9]*)\s*=", re.IGNORECASE)

# The kit's devices are subcircuits of its model files, which the header includes.
KIT_DEVICE = "sky130_fd_pr__"


class DeckError(Exception):
    """A deck that cannot be written whole."""


def include_path(line):
    """Return the path of an .include or .lib line, or None for other lines."""
    match = INCLUDE.match(line)
    if not match:
        return None
    keyword, path, rest = match.groups()

    # A one-word .lib opens a section inside a library file and includes nothing
    if keyword.lower() == "lib" and not rest.strip():
        return None
    return path.strip("'\"")


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instances(text):
    """Return the subcircuit names that the X lines of a netlist call."""
    names = set()
    for line in logical_lines(text):
        if not line.lstrip().lower().startswith("x"):
            continue
        words = re.sub(r"\s*=\s*", "=", line).split()
        nodes = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            nodes.append(word)
        if nodes:
            names.add(nodes[-1].lower())
    return names


def definitions(text):
    """Return the subcircuit names that a netlist defines."""
    names = set()
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def check_outside(path, text, forbidden):
    """Check that the includes of a copied input name existing files outside forbidden folders."""
    for number, line in enumerate(text.splitlines(), start=1):
        target = include_path(line)
        if target is None:
            continue
        where = f"{path}:{number}"
        included = Path(target)
        if not included.is_absolute():
            raise DeckError(f"{where}: {target} is relative to the run folder")
        if not included.is_file():
            raise DeckError(f"{where}: {target} does not exist")
        for folder in forbidden:
            if included.resolve().is_relative_to(folder.resolve()):
                raise DeckError(f"{where}: {target} lies in {folder}")


def check_header(path, text):
    """Check that the header sets the corner's temperature and supply and leaves vin_lsb to the deck."""
    lines = text.splitlines()
    if not any(line.strip().lower().startswith(".temp") for line in lines):
        raise DeckError(f"{path}: no .temp line")
    parameters = {match.group(1).lower() for match in map(PARAMETER.match, lines) if match}
    if "vdd" not in parameters:
        raise DeckError(f"{path}: no vdd parameter")
    if "vin_lsb" in parameters:
        raise DeckError(f"{path}: sets vin_lsb, which the deck sets itself; write the decks without --at vin_lsb")
    if not any(include_path(line) for line in lines):
        raise DeckError(f"{path}: includes no models")


def spiceinit():
    """Return the settings of the command benches without their source path."""
    lines = [line for line in SPICEINIT.splitlines() if "sourcepath" not in line]
    return "* Simulator settings of the convert bench, written by whisar/decks.py\n" + "\n".join(lines) + "\n"


def write_deck(header, netlist, folder, corner, run_folder=None, bench=BENCH):
    """Write one corner's deck and its inputs into folder, and return the files written."""
    header = Path(header)
    netlist = Path(netlist)
    folder = Path(folder)
    deck = ROOT / bench
    for path in (header, netlist, deck):
        if not path.is_file():
            raise DeckError(f"{path}: no such file")
    forbidden = [ROOT] + ([Path(run_folder)] if run_folder else [])

    # Check the run's models and cells
    header_text = header.read_text()
    netlist_text = netlist.read_text()
    check_header(header, header_text)
    check_outside(header, header_text, forbidden)
    check_outside(netlist, netlist_text, forbidden)
    if not definitions(netlist_text):
        raise DeckError(f"{netlist}: defines no subcircuit")

    # Stage the folder so that a failure leaves no partial deck behind
    staging = folder.with_name(folder.name + ".partial")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    copies = {"header.spice": header_text, "cells.spice": netlist_text}

    # Point the bench's includes at copies of the project's files
    lines = deck.read_text().splitlines()
    if not lines:
        raise DeckError(f"{deck}: empty deck")
    body = []
    for number, line in enumerate(lines[1:], start=2):
        target = include_path(line)
        if target is None:
            body.append(line)
            continue
        source = ROOT / target
        if not source.is_file():
            raise DeckError(f"{deck}:{number}: {target} does not exist")
        if source.name in copies:
            raise DeckError(f"{deck}:{number}: a second file named {source.name}")
        text = source.read_text()
        if any(include_path(inner) for inner in text.splitlines()):
            raise DeckError(f"{source}: includes another file, which the deck would not carry")
        copies[source.name] = text
        body.append(f".include {source.name}")

    # Put the title first, then the models, cells and input
    top = [
        lines[0],
        f"* Corner {corner}, written by whisar/decks.py from signoff's header and cells",
        ".include header.spice",
        ".include cells.spice",
        "",
        "* Input in LSB of vref/256",
        f".param vin_lsb={VIN_LSB:g}",
    ]
    copies["convert.sp"] = "\n".join(top + body) + "\n"
    copies[".spiceinit"] = spiceinit()

    # Check that every cell that is called is defined
    defined = set().union(*(definitions(text) for text in copies.values()))
    for name, text in copies.items():
        if name in ("header.spice", ".spiceinit"):
            continue
        missing = sorted(cell for cell in instances(text) - defined if not cell.startswith(KIT_DEVICE))
        if missing:
            raise DeckError(f"{name}: no subcircuit {', '.join(missing)}")

    # Write the files, then swap the folder in
    for name, text in copies.items():
        (staging / name).write_text(text)
    shutil.rmtree(folder, ignore_errors=True)
    staging.rename(folder)
    written = [folder / name for name in copies]
    for path in written:
        print(f"decks: wrote {path}", file=sys.stderr)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a plain ngspice deck of the convert bench at signoff's corner.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "decks", help="folder of the corner folders")
    arguments = parser.parse_args(argv)

    try:
        context = context_from_environment()

        # Keep each mismatch sample apart from the nominal deck
        name = context.corner
        seed_text = os.environ.get("SIGNOFF_SEED", "")
        if seed_text:
            name += f"_seed{seed_text}"

        print(f"decks: convert deck at {name} into {arguments.out / name}", file=sys.stderr)
        written = write_deck(context.header, context.netlist, arguments.out / name, context.corner, context.folder)
    except (BlockError, DeckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("decks_written = 1")
    print(f"deck_files = {len(written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
