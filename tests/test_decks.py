"""Tests of the plain convert decks."""

import tomllib
from pathlib import Path

import pytest

from whisar import decks
from whisar.decks import DeckError, include_path, write_deck

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["cap_array", "bp_bank", "tp_switch", "cap_hold", "cap_top", "comparator", "sar_ctrl"]


def fake_inputs(folder, cells=CELLS, header_extra=""):
    """Write a kit file, a header and a netlist like signoff's, and return their paths."""
    kit = folder / "kit" / "models.spice"
    kit.parent.mkdir(parents=True)
    kit.write_text("* fake kit models\n")
    header = folder / "run" / "header.spice"
    header.parent.mkdir(parents=True)
    header.write_text(f"* tt\n.include {kit}\n.option seed=1\n.temp 27\n.param vdd=1.8\n{header_extra}")
    netlist = folder / "run" / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\nr1 a b 1k\n.ends {cell}\n" for cell in cells))
    return kit, header, netlist


def includes(path):
    """Return the include targets of a deck file."""
    return [target for target in map(include_path, path.read_text().splitlines()) if target]


def test_includes_resolve_inside_the_folder(tmp_path):
    kit, header, netlist = fake_inputs(tmp_path)
    folder = tmp_path / "decks" / "tt"
    written = write_deck(header, netlist, folder, "tt", header.parent)
    print(f"decks: {len(written)} files written")

    # Check the deck's own files
    assert {path.name for path in written} >= {"convert.sp", "header.spice", "cells.spice", ".spiceinit"}
    for path in written:
        if path.name == "header.spice":
            continue
        for target in includes(path):
            resolved = (folder / target).resolve()
            print(f"decks: {path.name} includes {target}")
            assert not Path(target).is_absolute()
            assert resolved.parent == folder.resolve()
            assert resolved.is_file()

    # Check the header keeps the kit and the settings lose the source path
    assert includes(folder / "header.spice") == [str(kit)]
    deck = (folder / "convert.sp").read_text()
    assert ".param vin_lsb=127.5" in deck.splitlines()
    assert deck.splitlines()[0] == (ROOT / "benches" / "convert.sp").read_text().splitlines()[0]
    settings = (folder / ".spiceinit").read_text()
    assert "set num_threads=1" in settings
    assert "sourcepath" not in settings
    assert not folder.with_name("tt.partial").exists()


def test_rewrite_replaces_an_old_deck(tmp_path):
    _, header, netlist = fake_inputs(tmp_path)
    folder = tmp_path / "decks" / "tt"
    folder.mkdir(parents=True)
    (folder / "convert.dat").write_text("stale\n")
    write_deck(header, netlist, folder, "tt")
    assert not (folder / "convert.dat").exists()


@pytest.mark.parametrize("missing", ["header", "netlist"])
def test_missing_input_fails(tmp_path, missing):
    _, header, netlist = fake_inputs(tmp_path)
    {"header": header, "netlist": netlist}[missing].unlink()
    folder = tmp_path / "decks" / "tt"
    print(f"decks: without the {missing} the deck must fail")
    with pytest.raises(DeckError):
        write_deck(header, netlist, folder, "tt")
    assert not folder.exists()


def test_missing_cell_fails(tmp_path):
    _, header, netlist = fake_inputs(tmp_path, cells=CELLS[:-1])
    with pytest.raises(DeckError, match="sar_ctrl"):
        write_deck(header, netlist, tmp_path / "decks" / "tt", "tt")


def test_missing_kit_file_fails(tmp_path):
    kit, header, netlist = fake_inputs(tmp_path)
    kit.unlink()
    with pytest.raises(DeckError, match="does not exist"):
        write_deck(header, netlist, tmp_path / "decks" / "tt", "tt")


@pytest.mark.parametrize("extra, message", [
    (".include models.spice\n", "relative"),
    (".param vin_lsb=1.5\n", "vin_lsb"),
])
def test_header_that_ties_the_deck_to_its_run_fails(tmp_path, extra, message):
    _, header, netlist = fake_inputs(tmp_path, header_extra=extra)
    with pytest.raises(DeckError, match=message):
        write_deck(header, netlist, tmp_path / "decks" / "tt", "tt")


def test_header_without_temperature_fails(tmp_path):
    _, header, netlist = fake_inputs(tmp_path)
    header.write_text(header.read_text().replace(".temp 27\n", ""))
    with pytest.raises(DeckError, match="temp"):
        write_deck(header, netlist, tmp_path / "decks" / "tt", "tt")


def signoff_environment(monkeypatch, tmp_path, header, netlist):
    """Set the variables that signoff passes to a command."""
    values = {
        "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "",
    }
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))


def test_command_prints_its_figure(tmp_path, monkeypatch, capsys):
    _, header, netlist = fake_inputs(tmp_path)
    signoff_environment(monkeypatch, tmp_path, header, netlist)
    assert decks.main(["--out", str(tmp_path / "decks")]) == 0
    assert "decks_written = 1" in capsys.readouterr().out.splitlines()
    assert (tmp_path / "decks" / "tt" / "convert.sp").is_file()


def test_command_fails_without_netlist(tmp_path, monkeypatch, capsys):
    _, header, netlist = fake_inputs(tmp_path)
    signoff_environment(monkeypatch, tmp_path, header, netlist)
    netlist.unlink()
    assert decks.main(["--out", str(tmp_path / "decks")]) == 1
    assert "decks_written" not in capsys.readouterr().out
    assert not (tmp_path / "decks" / "tt").exists()


def test_cells_match_the_convert_bench():
    def bench_cells(path, name):
        configuration = tomllib.loads((ROOT / path).read_text())
        (bench,) = [bench for bench in configuration["bench"] if bench["name"] == name]
        return bench["cell"]

    assert bench_cells("sweeps/decks.toml", "decks") == bench_cells("signoff/whisar.toml", "convert")
