import pytest

from whisar import convert_post, power_post
from whisar.measure import MeasureError
from tests.waveforms import conversion_table, write_table


def run_convert(tmp_path, monkeypatch, capsys, table, vdd="1.8", vin="128.5"):
    write_table(tmp_path / "convert.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_VIN_LSB", vin)
    status = convert_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, printed


def test_convert_prints_code_and_signed_error(tmp_path, monkeypatch, capsys):
    status, printed = run_convert(tmp_path, monkeypatch, capsys, conversion_table([126]))
    assert status == 0
    assert printed["code"] == "126"
    assert printed["code_error_lsb"] == "-2"


def test_convert_prints_top_plate_extremes(tmp_path, monkeypatch, capsys):
    table = conversion_table([3])
    top = [0.9] * len(table["time"])
    top[10], top[20] = -0.2, 1.7
    table["top"] = top
    status, printed = run_convert(tmp_path, monkeypatch, capsys, table, vin="3.5")
    assert status == 0
    assert float(printed["top_min_v"]) == pytest.approx(-0.2)
    assert float(printed["top_max_v"]) == pytest.approx(1.7)
    assert printed["code_error_lsb"] == "0"


def test_convert_without_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VIN_LSB", "1.5")
    assert convert_post.main() == 1
    assert capsys.readouterr().out == ""


def test_convert_without_input_parameter_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "convert.dat", conversion_table([3]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_VIN_LSB", raising=False)
    assert convert_post.main() == 1


def power_table(vdd_power, vref_power, vcm_power=0.0, codes=(1, 2, 3, 4)):
    table = conversion_table(list(codes))
    count = len(table["time"])
    table["p_vdd"] = [vdd_power] * count
    table["p_vref"] = [vref_power] * count
    table["p_vcm"] = [vcm_power] * count
    return table


def test_power_sums_every_source():
    figures = dict(power_post.figures(power_table(3e-6, 1e-6, 0.5e-6), 1.8))
    print(f"power: {figures['power_uw']} uW from 3 + 1 + 0.5")
    assert figures["power_uw"] == pytest.approx(4.5)
    assert figures["power_vref_uw"] == pytest.approx(1.0)
    assert figures["power_vcm_uw"] == pytest.approx(0.5)
    assert figures["window_us"] == pytest.approx(30.0)


def test_power_needs_four_conversions():
    with pytest.raises(MeasureError):
        power_post.figures(power_table(3e-6, 1e-6, codes=(1, 2, 3)), 1.8)
