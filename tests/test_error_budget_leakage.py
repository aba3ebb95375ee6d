import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "error_budget.py"
SPEC = importlib.util.spec_from_file_location("error_budget", SCRIPT)
error_budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(error_budget)

BITS = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]
VCM_NA = -0.001


def leakage_figures(high_b7_na=-1.5, low_b7_na=0.02, alpha=0.853, vdd=1.98):
    figures = {"vdd": vdd, "alpha": alpha, "leak_vcm_na": VCM_NA, "unsettled_na": 1e-11,
               "leak_floor_na": 0.2, "leak_ceiling_na": -13.8}
    for bit in BITS:
        figures[f"leak_high_{bit}_na"] = VCM_NA
        figures[f"leak_low_{bit}_na"] = VCM_NA
    figures["leak_high_b7_na"] = high_b7_na
    figures["leak_low_b7_na"] = low_b7_na
    return figures


def write_run(root, corner, figures, alpha_folder="0.853", extra=""):
    folder = root / corner / "spec" / "reset_leakage" / f"{corner}_alpha_{alpha_folder}"
    folder.mkdir(parents=True)
    lines = ["Circuit: * whisar reset leakage", "No. of Data Rows : 10001"]
    for name, value in figures.items():
        lines += [f"{name} = {value:g}", f"level of {name}: 1 V"]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)
    return folder


def typed_table(alpha="0.853", array="4.580", parasitic="787"):
    known = {"Attenuation alpha": alpha, "Array capacitance, mean (pF)": array,
             "Top-plate parasitic, mean (fF)": parasitic}
    lines = [".. Typed out by doc/error_budget.py from build/signoff/whisar/spec/model. "
             "Rerun it rather than editing this file.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Term", "     - ff_hot"]
    for label, key, _ in error_budget.ROWS:
        if key not in error_budget.LEAKAGE_KEYS:
            lines += [f"   * - {label}", f"     - {known.get(label, '0.125')}"]
    return "\n".join(lines) + "\n"


def test_msb_trial_current_refers_to_input():
    # The MSB trial lasts 1.5 us, from just after F1 to R3
    currents = [-1.0] + [0.0] * 7
    error = error_budget.leakage_lsb(currents, 0.0, 5e-12, 0.85, 1.98)
    assert error == pytest.approx(1.5e-15 / 5e-12 / 0.85 / (1.98 / 256), rel=1e-9)
    assert error == pytest.approx(0.045635, rel=1e-4)


def test_bit_zero_counts_until_its_decision():
    full = error_budget.leakage_lsb([0.0] * 6 + [-1.0, 0.0], 0.0, 5e-12, 0.85, 1.98)
    half = error_budget.leakage_lsb([0.0] * 7 + [-1.0], 0.0, 5e-12, 0.85, 1.98)
    assert half == pytest.approx(full / 2, rel=1e-9)


def test_current_at_vcm_cancels_with_hold_node():
    assert error_budget.leakage_lsb([0.3] * 8, 0.3, 5e-12, 0.85, 1.98) == pytest.approx(0.0, abs=1e-15)


def test_charge_into_plate_reads_code_low():
    assert error_budget.leakage_lsb([1.0] + [0.0] * 7, 0.0, 5e-12, 0.85, 1.98) < 0


def test_wrong_number_of_trials_fails():
    with pytest.raises(ValueError, match="trial currents"):
        error_budget.leakage_lsb([-1.0] * 7, 0.0, 5e-12, 0.85, 1.98)


def test_run_gives_both_rails(tmp_path):
    write_run(tmp_path, "ff_hot", leakage_figures())
    runs = error_budget.read_leakage(tmp_path)
    assert list(runs) == ["ff_hot"]
    assert runs["ff_hot"][0] == tmp_path / "ff_hot"
    result = error_budget.leakage_budget(runs["ff_hot"][1], 0.853, 5.367e-12, "ff_hot")
    lsb = 1.98 / 256
    assert result["leakage_vss_lsb"] == pytest.approx(1.5 * 1.499e-15 / 5.367e-12 / 0.853 / lsb, rel=1e-6)
    assert result["leakage_vref_lsb"] == pytest.approx(1.5 * -0.021e-15 / 5.367e-12 / 0.853 / lsb, rel=1e-6)


def test_update_types_out_leakage_rows_only(tmp_path):
    write_run(tmp_path, "ff_hot", leakage_figures())
    runs = error_budget.read_leakage(tmp_path)
    before = typed_table()
    after = error_budget.update_leakage(before, runs, tmp_path)
    source, corners, cells = error_budget.read_table(after)
    assert source == "build/signoff/whisar/spec/model"
    assert corners == ["ff_hot"]
    assert cells["Reset leakage over the trials, input near vss (LSB)"] == ["+0.0635"]
    assert cells["Reset leakage over the trials, input near vref (LSB)"] == ["-0.0009"]
    _, _, old = error_budget.read_table(before)
    assert all(cells[label] == row for label, row in old.items())
    assert error_budget.update_leakage(after, runs, tmp_path) == after


def test_main_updates_file_in_place(tmp_path, capsys):
    write_run(tmp_path / "leakage", "ff_hot", leakage_figures())
    rst = tmp_path / "error_budget.rst"
    rst.write_text(typed_table())
    assert error_budget.main(["--update", str(rst), "--leakage", str(tmp_path / "leakage")]) == 0
    assert "+0.0635" in rst.read_text()
    assert "leakage rows" in capsys.readouterr().err


def test_missing_leakage_folder_fails_and_keeps_file(tmp_path, capsys):
    rst = tmp_path / "error_budget.rst"
    rst.write_text(typed_table())
    assert error_budget.main(["--update", str(rst), "--leakage", str(tmp_path / "nothing")]) == 1
    assert rst.read_text() == typed_table()
    assert "no reset_leakage runs" in capsys.readouterr().err


def test_budget_table_needs_leakage(tmp_path):
    with pytest.raises(SystemExit):
        error_budget.main([str(tmp_path)])


def test_missing_figure_fails(tmp_path):
    figures = leakage_figures()
    del figures["leak_high_b3_na"]
    write_run(tmp_path, "ff_hot", figures)
    with pytest.raises(ValueError, match="no leak_high_b3_na"):
        error_budget.read_leakage(tmp_path)


def test_log_without_figures_fails(tmp_path):
    folder = write_run(tmp_path, "ff_hot", {})
    (folder / "run.log").write_text("Error: no such vector vplate#branch\n")
    with pytest.raises(ValueError, match="no vdd, alpha"):
        error_budget.read_leakage(tmp_path)


@pytest.mark.parametrize("printed", ["1.2.3", "nan", "inf"])
def test_garbled_figure_fails(tmp_path, printed):
    write_run(tmp_path, "ff_hot", leakage_figures(), extra=f"leak_extra_na = {printed}\n")
    with pytest.raises(ValueError, match="leak_extra_na"):
        error_budget.read_leakage(tmp_path)


def test_figure_printed_twice_fails(tmp_path):
    write_run(tmp_path, "ff_hot", leakage_figures(), extra="leak_high_b7_na = 0\n")
    with pytest.raises(ValueError, match="printed twice"):
        error_budget.read_leakage(tmp_path)


def test_run_at_other_alpha_fails(tmp_path):
    write_run(tmp_path, "ff_hot", leakage_figures(alpha=0.86), alpha_folder="0.86")
    runs = error_budget.read_leakage(tmp_path)
    with pytest.raises(ValueError, match="alpha=0.853"):
        error_budget.update_leakage(typed_table(), runs, tmp_path)


def test_unsettled_current_fails(tmp_path):
    figures = leakage_figures()
    figures["unsettled_na"] = 0.1
    with pytest.raises(ValueError, match="moved"):
        error_budget.leakage_budget(figures, 0.853, 5.367e-12, "ff_hot")


def test_corner_without_run_fails(tmp_path):
    write_run(tmp_path, "tt", leakage_figures(alpha=0.862, vdd=1.8), alpha_folder="0.862")
    runs = error_budget.read_leakage(tmp_path)
    with pytest.raises(ValueError, match="leakage runs at tt"):
        error_budget.update_leakage(typed_table(), runs, tmp_path)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, "ff_hot", leakage_figures())
    runs = error_budget.read_leakage(tmp_path)
    with pytest.raises(ValueError, match="garbled"):
        error_budget.update_leakage(typed_table(array="4.58x"), runs, tmp_path)
    with pytest.raises(ValueError, match="source"):
        error_budget.update_leakage("* - Term\n", runs, tmp_path)
