from pathlib import Path

import pytest

from whisar import step_post
from tests.waveforms import step_table, write_table

CASES = Path(__file__).parent / "cases"


def run_step(tmp_path, monkeypatch, capsys, table, direction="1", until_done="1"):
    if table is not None:
        write_table(tmp_path / "step.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for name, value in (("SIGNOFF_DIRECTION", direction), ("SIGNOFF_UNTIL_DONE", until_done)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    status = step_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}


def test_step_known_peak_and_tracking_error(tmp_path, monkeypatch, capsys):
    # The top plate reaches 2.3 V for 26 ns at R0 while vdd sags to 1.79 V,
    # and dips to -0.14 V at the step while vss sits at +10 mV.
    table = step_table(top=[(1.0e-6, 1.026e-6, 2.3), (1.5e-6, 1.51e-6, -0.14)], vss=[(1.5e-6, 1.51e-6, 0.01)])
    status, printed = run_step(tmp_path, monkeypatch, capsys, table)
    print(f"step: top {printed['top_over_vdd_v']} V over vdd, {printed['top_min_v']} V, "
          f"tracking {printed['tracking_error_lsb']} LSB")
    assert status == 0
    assert printed["top_over_vdd_v"] == pytest.approx(0.51)
    assert printed["top_min_v"] == pytest.approx(-0.15)
    assert printed["hold_over_vdd_v"] == pytest.approx(-0.89)
    assert printed["hold_min_v"] == pytest.approx(0.89)
    assert printed["tracking_error_lsb"] == pytest.approx(0.3, abs=1e-5)


@pytest.mark.parametrize("error", [0.04, -0.7])
def test_step_tracking_error_keeps_its_sign(tmp_path, monkeypatch, capsys, error):
    status, printed = run_step(tmp_path, monkeypatch, capsys, step_table(error_lsb=error))
    print(f"step: tracking error {printed['tracking_error_lsb']} LSB for {error}")
    assert status == 0
    assert printed["tracking_error_lsb"] == pytest.approx(error, abs=1e-5)


@pytest.mark.parametrize("top_level, hold_level", [(2.1, 1.95), (1.95, 2.1)])
@pytest.mark.parametrize("early, late", [(1.0e-6, 5.5e-6), (5.5e-6, 1.0e-6)])
def test_step_peaks_stay_with_their_node(tmp_path, monkeypatch, capsys, top_level, hold_level, early, late):
    # Each node also has a smaller peak at the other time, so a window or a swapped column shows.
    table = step_table(top=[(early, early + 20e-9, top_level), (late, late + 20e-9, top_level - 0.1)],
                       hold=[(late, late + 20e-9, hold_level), (early + 100e-9, early + 120e-9, hold_level - 0.1)])
    status, printed = run_step(tmp_path, monkeypatch, capsys, table)
    print(f"step: top {printed['top_over_vdd_v']}, hold {printed['hold_over_vdd_v']} V over vdd")
    assert status == 0
    assert printed["top_over_vdd_v"] == pytest.approx(top_level - 1.79)
    assert printed["hold_over_vdd_v"] == pytest.approx(hold_level - 1.79)


@pytest.mark.parametrize("top_level, hold_level", [(-0.2, 0.05), (0.05, -0.2)])
@pytest.mark.parametrize("early, late", [(1.0e-6, 5.5e-6), (5.5e-6, 1.0e-6)])
def test_step_floors_stay_with_their_node(tmp_path, monkeypatch, capsys, top_level, hold_level, early, late):
    table = step_table(top=[(early, early + 20e-9, top_level), (late, late + 20e-9, top_level + 0.1)],
                       hold=[(late, late + 20e-9, hold_level), (early + 100e-9, early + 120e-9, hold_level + 0.1)])
    status, printed = run_step(tmp_path, monkeypatch, capsys, table)
    print(f"step: top {printed['top_min_v']}, hold {printed['hold_min_v']} V lowest")
    assert status == 0
    assert printed["top_min_v"] == pytest.approx(top_level)
    assert printed["hold_min_v"] == pytest.approx(hold_level)


@pytest.mark.parametrize("direction, codes, code, error", [
    ("1", (0, 254), 254, 0), ("1", (0, 253), 253, -1),
    ("-1", (255, 1), 1, 0), ("-1", (255, 2), 2, 1),
])
def test_step_code_is_the_new_inputs(tmp_path, monkeypatch, capsys, direction, codes, code, error):
    table = step_table(direction=int(direction), codes=codes)
    status, printed = run_step(tmp_path, monkeypatch, capsys, table, direction=direction)
    print(f"step: code {printed['code']} after the step, error {printed['code_error_lsb']}")
    assert status == 0
    assert printed["code"] == code
    assert printed["code_error_lsb"] == error


@pytest.mark.parametrize("direction, codes, error", [
    ("1", (0, 254), 0), ("1", (3, 254), 3), ("-1", (255, 1), 0), ("-1", (250, 1), -5),
])
def test_step_scores_the_conversion_it_met(tmp_path, monkeypatch, capsys, direction, codes, error):
    # The step at 0.75 us falls between the first F1 and the first done, so that
    # conversion holds the old input, 50 mV past a rail, and must read 0 or 255.
    table = step_table(direction=int(direction), codes=codes, stepped=0.75e-6)
    status, printed = run_step(tmp_path, monkeypatch, capsys, table, direction=direction)
    print(f"step: conversion in progress reads {printed['progress_code']}, error {printed['progress_code_error_lsb']}")
    assert status == 0
    assert printed["progress_code"] == codes[0]
    assert printed["progress_code_error_lsb"] == error
    assert printed["code"] == codes[1]
    assert printed["step_us"] == pytest.approx(0.751, abs=1e-6)


@pytest.mark.parametrize("stepped, first_done_pulse", [(1.5e-6, True), (0.3e-6, True), (0.75e-6, False)])
def test_step_meets_no_conversion(tmp_path, monkeypatch, capsys, stepped, first_done_pulse):
    # A step while tracking, a step before the first F1, and a step into a
    # conversion that never finishes leave no conversion in progress.
    table = step_table(stepped=stepped, first_done_pulse=first_done_pulse)
    status, printed = run_step(tmp_path, monkeypatch, capsys, table)
    print(f"step: a step at {stepped * 1e6:g} us prints {sorted(printed)}")
    assert status == 0
    assert "progress_code" not in printed and "progress_code_error_lsb" not in printed
    assert "code" in printed


@pytest.mark.parametrize("first, second", [("b3", "b5"), ("b5", "b3")])
def test_step_plate_extremes_take_the_worst_plate(tmp_path, monkeypatch, capsys, first, second):
    # Each plate peaks once high and once low, the first further than the second.
    plates = {first: [(2.0e-6, 2.02e-6, 1.95), (4.0e-6, 4.02e-6, -0.3)],
              second: [(2.5e-6, 2.52e-6, 1.88), (4.5e-6, 4.52e-6, -0.2)]}
    status, printed = run_step(tmp_path, monkeypatch, capsys, step_table(plates=plates))
    print(f"step: plates {printed['plate_min_v']} V lowest, {printed['plate_over_vdd_v']} V over vdd")
    assert status == 0
    assert printed["plate_over_vdd_v"] == pytest.approx(0.15)
    assert printed["plate_min_v"] == pytest.approx(-0.3)


def test_step_plate_extremes_follow_the_rails(tmp_path, monkeypatch, capsys):
    # bt dips to -0.1 V while vss sits at -0.08 V, so it is 20 mV below vss,
    # and b0 reaches -0.05 V on a flat vss.
    plates = {"bt": [(2.0e-6, 2.02e-6, -0.1)], "b0": [(4.0e-6, 4.02e-6, -0.05)]}
    table = step_table(plates=plates, vss=[(2.0e-6, 2.02e-6, -0.08)])
    status, printed = run_step(tmp_path, monkeypatch, capsys, table)
    assert status == 0
    assert printed["plate_min_v"] == pytest.approx(-0.05)


def test_step_short_run_prints_no_code(tmp_path, monkeypatch, capsys):
    status, printed = run_step(tmp_path, monkeypatch, capsys, step_table(end=3.2e-6), until_done="0")
    print(f"step: a run stopped after F1 prints {sorted(printed)}")
    assert status == 0
    assert "code" not in printed and "code_error_lsb" not in printed
    assert printed["tracking_error_lsb"] == pytest.approx(0.3, abs=1e-5)


@pytest.mark.parametrize("end, until_done", [(3.2e-6, "1"), (2.9e-6, "0"), (1.4e-6, "0")])
def test_step_cut_run_fails(tmp_path, monkeypatch, capsys, end, until_done):
    status, printed = run_step(tmp_path, monkeypatch, capsys, step_table(end=end), until_done=until_done)
    print(f"step: a run that ends at {end * 1e6:g} us gives status {status}")
    assert status == 1
    assert printed == {}


def test_step_without_table_fails(tmp_path, monkeypatch, capsys):
    status, printed = run_step(tmp_path, monkeypatch, capsys, None)
    assert status == 1
    assert printed == {}


def test_step_garbled_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "step.dat").write_text((CASES / "step_garbled.dat").read_text())
    status, printed = run_step(tmp_path, monkeypatch, capsys, None)
    assert status == 1
    assert printed == {}


@pytest.mark.parametrize("name", ["tp_on", "input", "b7", "bt", "vss", "done"])
def test_step_without_column_fails(tmp_path, monkeypatch, capsys, name):
    table = step_table()
    del table[name]
    status, printed = run_step(tmp_path, monkeypatch, capsys, table)
    assert status == 1
    assert printed == {}


def test_step_without_step_fails(tmp_path, monkeypatch, capsys):
    table = step_table()
    table["input"] = [-0.05] * len(table["time"])
    status, printed = run_step(tmp_path, monkeypatch, capsys, table)
    assert status == 1
    assert printed == {}


def test_step_against_the_other_direction_fails(tmp_path, monkeypatch, capsys):
    status, printed = run_step(tmp_path, monkeypatch, capsys, step_table(direction=1), direction="-1")
    assert status == 1
    assert printed == {}


@pytest.mark.parametrize("direction, until_done", [(None, "1"), ("1", None), ("0", "1"), ("1", "2")])
def test_step_bad_settings_fail(tmp_path, monkeypatch, capsys, direction, until_done):
    status, printed = run_step(tmp_path, monkeypatch, capsys, step_table(), direction=direction, until_done=until_done)
    assert status == 1
    assert printed == {}


def test_step_to_another_level_fails(tmp_path, monkeypatch, capsys):
    # The input crosses halfway but settles at 200.5 LSB, not the 254.5 that the code is judged against
    table = step_table()
    table["input"] = [200.5 * 1.8 / 256 if value > 1 else value for value in table["input"]]
    status, printed = run_step(tmp_path, monkeypatch, capsys, table)
    assert status == 1
    assert printed == {}
