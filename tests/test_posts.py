import pytest

from whisar import convert_bench, convert_post, power_post
from whisar.measure import MeasureError
from whisar.wrdata import TableError, read_table
from tests.waveforms import PLATES, conversion_table, write_table


def convert_figures(tmp_path, table, vdd=1.8, vin=128.5):
    write_table(tmp_path / "convert.dat", table)
    printed = convert_post.figures(read_table(tmp_path / "convert.dat"), vdd, vin)
    return {name: f"{value:g}" for name, value in printed}


def test_convert_prints_code_and_signed_error(tmp_path):
    printed = convert_figures(tmp_path, conversion_table([126]))
    assert printed["code"] == "126"
    assert printed["code_error_lsb"] == "-2"


def test_convert_prints_top_plate_extremes(tmp_path):
    table = conversion_table([3])
    top = [0.9] * len(table["time"])
    top[10], top[20] = -0.2, 1.7
    table["top"] = top
    printed = convert_figures(tmp_path, table, vin=3.5)
    assert float(printed["top_min_v"]) == pytest.approx(-0.2)
    assert float(printed["top_max_v"]) == pytest.approx(1.7)
    assert printed["code_error_lsb"] == "0"


def test_convert_prints_top_plate_over_vdd(tmp_path):
    table = conversion_table([3], vdd=1.62)
    top = [0.81] * len(table["time"])
    top[30] = 1.70
    table["top"] = top
    table["vdd"][30] = 1.65
    printed = convert_figures(tmp_path, table, vdd=1.62, vin=3.5)
    assert float(printed["top_over_vdd_v"]) == pytest.approx(0.05)
    assert float(printed["top_max_v"]) == pytest.approx(1.70)


@pytest.mark.parametrize("lowest, highest", [("b7", "bt"), ("bt", "b7"), ("b3", "b3")])
def test_convert_takes_plate_extremes_over_every_plate(tmp_path, lowest, highest):
    table = conversion_table([3])
    for index, plate in enumerate(PLATES):
        name = plate.rsplit(".", 1)[1]
        values = [0.9] * len(table["time"])
        values[10 + index] = -0.40 if name == lowest else -0.10
        values[40 + index] = 2.10 if name == highest else 1.85
        table[plate] = values
    print(f"plates dip to -0.10 V and rise 0.05 V over vdd, {lowest} to -0.40 V, {highest} to 0.30 V over")
    printed = convert_figures(tmp_path, table, vin=3.5)
    assert float(printed["plate_min_v"]) == pytest.approx(-0.40)
    assert float(printed["plate_over_vdd_v"]) == pytest.approx(0.30)


def test_convert_without_table_fails(tmp_path):
    with pytest.raises(TableError):
        convert_post.figures(read_table(tmp_path / "convert.dat"), 1.8, 1.5)


def test_convert_bench_without_input_parameter_fails(tmp_path, monkeypatch, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv("SIGNOFF_VIN_LSB", raising=False)
    assert convert_bench.main() == 1
    assert capsys.readouterr().out == ""


def power_table(vdd_power, vref_power, vcm_power=0.0, codes=(1, 2, 3)):
    """Powers given per source as a number or as a function of time."""
    table = conversion_table(list(codes))
    for name, power in (("p_vdd", vdd_power), ("p_vref", vref_power), ("p_vcm", vcm_power)):
        source = power if callable(power) else (lambda t, value=power: value)
        table[name] = [source(t) for t in table["time"]]
    return table


def run_power(tmp_path, monkeypatch, capsys, table, vdd="1.8"):
    if table is not None:
        write_table(tmp_path / "power.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    status = power_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, printed


def test_power_counts_vdd_and_vref_only(tmp_path, monkeypatch, capsys):
    table = power_table(3e-6, 1e-6, 0.5e-6)
    status, printed = run_power(tmp_path, monkeypatch, capsys, table)
    print(f"power: {printed['power_uw']} uW from 3 + 1, vcm {printed['power_vcm_uw']} uW apart")
    assert status == 0
    assert float(printed["power_uw"]) == pytest.approx(4.0)
    assert float(printed["power_vdd_uw"]) == pytest.approx(3.0)
    assert float(printed["power_vref_uw"]) == pytest.approx(1.0)
    assert float(printed["power_vcm_uw"]) == pytest.approx(0.5)
    assert float(printed["window_us"]) == pytest.approx(20.0)


def test_power_averages_two_whole_conversions():
    # Dones at 5, 15 and 25 us: the second conversion draws twice the first,
    # and the reset before the window and the tail after it draw far more.
    def supply(t):
        if t < 4.5e-6 or t > 25.5e-6:
            return 50e-6
        return 2e-6 if t < 15e-6 else 4e-6

    figures = dict(power_post.figures(power_table(supply, 0.0, lambda t: 2 * supply(t)), 1.8))
    print(f"power: {figures['power_uw']} uW from 2 and 4 uW conversions")
    assert figures["power_uw"] == pytest.approx(3.0, rel=1e-3)
    assert figures["power_vcm_uw"] == pytest.approx(6.0, rel=1e-3)


def test_power_needs_three_dones():
    with pytest.raises(MeasureError):
        power_post.figures(power_table(3e-6, 1e-6, codes=(1, 2)), 1.8)


def test_power_needs_more_than_one_code():
    with pytest.raises(MeasureError):
        power_post.figures(power_table(3e-6, 1e-6, codes=(5, 7, 7)), 1.8)


def test_power_without_table_fails(tmp_path, monkeypatch, capsys):
    status, printed = run_power(tmp_path, monkeypatch, capsys, None)
    assert status == 1
    assert printed == {}


def test_power_without_vref_column_fails(tmp_path, monkeypatch, capsys):
    table = power_table(3e-6, 1e-6)
    del table["p_vref"]
    status, printed = run_power(tmp_path, monkeypatch, capsys, table)
    assert status == 1
    assert printed == {}


def test_power_without_supply_parameter_fails(tmp_path, monkeypatch, capsys):
    status, printed = run_power(tmp_path, monkeypatch, capsys, power_table(3e-6, 1e-6), vdd=None)
    assert status == 1
    assert printed == {}
