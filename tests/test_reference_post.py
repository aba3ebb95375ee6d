import shutil
from pathlib import Path

import pytest

from whisar import reference_post
from tests.waveforms import conversion_table, write_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def edge(time, at, before, after):
    return [before if t < at else after for t in time]


def tp_on_wave(time, falls):
    """High, low for 0.3 us after each earlier fall, and low from the last fall on."""
    *earlier, last = falls
    return [0.0 if t >= last or any(fall <= t < fall + 0.3e-6 for fall in earlier) else VDD for t in time]


def reference_table(code, vref_step, vin_lsb, step_at=5.25e-6, tp_on_falls=(5.0e-6,), decision=6.0e-6,
                    hold_share=0.44):
    """One conversion that reads code, with the supply stepped at step_at,
    vin_lsb in LSB of the stepped supply, and the hold node following
    hold_share of the step."""
    table = conversion_table([code], vdd=VDD, first_done=13.5e-6)
    time = table["time"]
    table["supply"] = edge(time, step_at, VDD, VDD * (1 + vref_step))
    table["vref"] = list(table["supply"])
    table["input"] = [vin_lsb * (1 + vref_step) * VDD / 256] * len(time)
    table["tp_on"] = tp_on_wave(time, tp_on_falls)
    table["cmp_clk"] = edge(time, decision, 0.0, VDD)
    table["hold"] = edge(time, step_at, VDD / 2, VDD / 2 + hold_share * vref_step * VDD)
    table["top"] = [VDD / 2] * len(time)
    return table


def run_post(tmp_path, monkeypatch, capsys, table):
    if table is not None:
        write_table(tmp_path / "reference_code.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = reference_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, printed


@pytest.mark.parametrize("vref_step, code", [(0.01, 63), (-0.01, 65)])
def test_reference_reads_ratiometric_code(tmp_path, monkeypatch, capsys, vref_step, code):
    table = reference_table(code, vref_step, code + 0.5)
    status, printed = run_post(tmp_path, monkeypatch, capsys, table)
    print(f"reference: step {vref_step:+g}, code {printed.get('code')}, error {printed.get('code_error_lsb')}")
    assert status == 0
    assert printed["code"] == str(code)
    assert printed["ratiometric_code"] == str(code)
    assert printed["code_error_lsb"] == "0"
    assert float(printed["vin_lsb"]) == pytest.approx(code + 0.5)
    assert float(printed["supply_step"]) == pytest.approx(vref_step)
    assert float(printed["hold_follow"]) == pytest.approx(0.44, abs=0.01)
    assert float(printed["top_follow"]) == pytest.approx(0.0, abs=0.01)
    assert float(printed["f1_us"]) == pytest.approx(5.0, abs=0.01)
    assert float(printed["step_us"]) == pytest.approx(5.25, abs=0.01)
    assert float(printed["decision_us"]) == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("code, error", [(62, "-1"), (64, "1")])
def test_reference_shows_code_off_by_one(tmp_path, monkeypatch, capsys, code, error):
    table = reference_table(code, 0.01, 63.5)
    status, printed = run_post(tmp_path, monkeypatch, capsys, table)
    print(f"reference: code {printed.get('code')} against 63, error {printed.get('code_error_lsb')}")
    assert status == 0
    assert printed["ratiometric_code"] == "63"
    assert printed["code_error_lsb"] == error


def test_reference_hold_follow_of_a_fixed_hold_node(tmp_path, monkeypatch, capsys):
    table = reference_table(63, 0.01, 63.5, hold_share=0.0)
    status, printed = run_post(tmp_path, monkeypatch, capsys, table)
    print(f"reference: hold follows {printed.get('hold_follow')} of the step when it is held")
    assert status == 0
    assert float(printed["hold_follow"]) == pytest.approx(0.0, abs=0.01)


def test_reference_takes_last_sampling_edge_before_the_decision(tmp_path, monkeypatch, capsys):
    table = reference_table(63, 0.01, 63.5, tp_on_falls=(3.0e-6, 5.0e-6))
    status, printed = run_post(tmp_path, monkeypatch, capsys, table)
    print(f"reference: F1 at {printed.get('f1_us')} us after a restart at 3 us")
    assert status == 0
    assert float(printed["f1_us"]) == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("step_at", [4.5e-6, 6.5e-6])
def test_reference_step_outside_window_fails(tmp_path, monkeypatch, capsys, step_at):
    table = reference_table(63, 0.01, 63.5, step_at=step_at)
    status, printed = run_post(tmp_path, monkeypatch, capsys, table)
    print(f"reference: step at {step_at * 1e6:g} us must fail")
    assert status == 1
    assert printed == {}


def test_reference_without_table_fails(tmp_path, monkeypatch, capsys):
    status, printed = run_post(tmp_path, monkeypatch, capsys, None)
    print("reference: no table must fail")
    assert status == 1
    assert printed == {}


def test_reference_with_garbled_table_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "garbled.dat", tmp_path / "reference_code.dat")
    status, printed = run_post(tmp_path, monkeypatch, capsys, None)
    print("reference: garbled table must fail")
    assert status == 1
    assert printed == {}


def test_reference_without_step_fails(tmp_path, monkeypatch, capsys):
    table = reference_table(64, 0.0, 64.5, hold_share=0.0)
    status, printed = run_post(tmp_path, monkeypatch, capsys, table)
    print("reference: a flat supply must fail")
    assert status == 1
    assert printed == {}


@pytest.mark.parametrize("name", ["supply", "tp_on", "cmp_clk", "input", "vref", "hold"])
def test_reference_without_column_fails(tmp_path, monkeypatch, capsys, name):
    table = reference_table(63, 0.01, 63.5)
    del table[name]
    status, printed = run_post(tmp_path, monkeypatch, capsys, table)
    print(f"reference: no {name} column must fail")
    assert status == 1
    assert printed == {}


def test_reference_without_done_pulse_fails(tmp_path, monkeypatch, capsys):
    table = reference_table(63, 0.01, 63.5)
    table["done"] = [0.0] * len(table["time"])
    status, printed = run_post(tmp_path, monkeypatch, capsys, table)
    print("reference: no done pulse must fail")
    assert status == 1
    assert printed == {}
