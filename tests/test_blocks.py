import subprocess

import pytest

from whisar import blocks
from whisar.blocks import BlockError

# ngspice prints "Error: RHS ... invalid" for this let and still exits 0
DECK = """probe deck
r1 a 0 1k
v1 a 0 1
.control
op
let current_ma = -i(v1) * 1000
echo "current_ma = $&current_ma"
{extra}
.endc
.end
"""


def context(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return blocks.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8, 27, 1)


def test_error_line_voids_a_run_that_exits_cleanly(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    (tmp_path / "deck.sp").write_text(DECK.format(extra="let other = no_such_vector * 2"))

    # Check that ngspice itself exits 0 and prints the figure
    print("ngspice on a deck with an invalid let")
    result = subprocess.run(["ngspice", "-b", "-o", "direct.log", "deck.sp"], cwd=tmp_path,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (tmp_path / "direct.log").read_text()
    assert result.returncode == 0
    assert "current_ma = 1" in log
    assert any(line.startswith("Error:") for line in log.splitlines())

    # Run it through run_deck
    with pytest.raises(BlockError, match="ngspice reported 'Error: "):
        blocks.run_deck(context(tmp_path), "deck.sp", "probe", ["current_ma"])


def test_same_deck_without_the_error_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    (tmp_path / "deck.sp").write_text(DECK.format(extra=""))
    figures = blocks.run_deck(context(tmp_path), "deck.sp", "probe", ["current_ma"])
    assert figures["current_ma"] == pytest.approx(1.0)


@pytest.mark.parametrize("line", ["Error: circuit not parsed.", "  fatal: stand-in message", "ERROR stand-in message"])
def test_each_error_form_voids_the_run(tmp_path, monkeypatch, line):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    (tmp_path / "deck.sp").write_text(DECK.format(extra=""))

    # Stand in for ngspice with a log that has the figure and one error line
    def fake_ngspice(command, cwd, **options):
        log = command[command.index("-o") + 1]
        (cwd / log).write_text(f"Circuit: probe deck\ncurrent_ma = 1\n{line}\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(blocks.subprocess, "run", fake_ngspice)
    print(f"faked log line {line!r}, exit 0")
    with pytest.raises(BlockError, match="ngspice reported"):
        blocks.run_deck(context(tmp_path), "deck.sp", "probe", ["current_ma"])
