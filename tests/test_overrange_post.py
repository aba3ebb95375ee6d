import pytest

from whisar import overrange_post
from tests.waveforms import conversion_table, write_table


def run_overrange(tmp_path, monkeypatch, capsys, table, next_lsb="127.5"):
    if table is not None:
        write_table(tmp_path / "overrange.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_NEXT_LSB", next_lsb)
    status = overrange_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, printed


@pytest.mark.parametrize("first", [0, 255])
def test_overrange_prints_both_codes(tmp_path, monkeypatch, capsys, first):
    status, printed = run_overrange(tmp_path, monkeypatch, capsys, conversion_table([first, 127]))
    print(f"overrange: {printed['first_code']} then {printed['next_code']}")
    assert status == 0
    assert printed["first_code"] == str(first)
    assert printed["next_code"] == "127"
    assert printed["next_error_lsb"] == "0"


@pytest.mark.parametrize("next_code, error", [(126, "-1"), (128, "1")])
def test_overrange_shows_next_code_off_by_one(tmp_path, monkeypatch, capsys, next_code, error):
    table = conversion_table([255, next_code])
    status, printed = run_overrange(tmp_path, monkeypatch, capsys, table)
    print(f"overrange: next code {printed['next_code']} for 127.5 LSB, error {printed['next_error_lsb']}")
    assert status == 0
    assert printed["next_code"] == str(next_code)
    assert printed["next_error_lsb"] == error


def test_overrange_prints_top_plate_over_vdd(tmp_path, monkeypatch, capsys):
    table = conversion_table([0, 127])
    top = [0.9] * len(table["time"])
    top[40] = 1.83
    table["top"] = top
    status, printed = run_overrange(tmp_path, monkeypatch, capsys, table)
    assert status == 0
    assert float(printed["top_over_vdd_v"]) == pytest.approx(0.03)


def test_overrange_without_table_fails(tmp_path, monkeypatch, capsys):
    status, printed = run_overrange(tmp_path, monkeypatch, capsys, None)
    assert status == 1
    assert printed == {}


def test_overrange_without_second_done_fails(tmp_path, monkeypatch, capsys):
    status, printed = run_overrange(tmp_path, monkeypatch, capsys, conversion_table([0]))
    assert status == 1
    assert printed == {}


def test_overrange_without_done_column_fails(tmp_path, monkeypatch, capsys):
    table = conversion_table([0, 127])
    del table["done"]
    status, printed = run_overrange(tmp_path, monkeypatch, capsys, table)
    assert status == 1
    assert printed == {}


def test_overrange_without_next_input_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "overrange.dat", conversion_table([0, 127]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_NEXT_LSB", raising=False)
    assert overrange_post.main() == 1
