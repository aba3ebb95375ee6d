import subprocess

import pytest

from whisar import blocks, model
from whisar.blocks import BlockError


def ideal_blocks(alpha=0.8, offset_lsb=0.0, noise_lsb=0.05, msb_units=128, c_hold_ff=4800.0, decision_ns=1.5):
    units = [msb_units, 64, 32, 16, 8, 4, 2, 1, 1]
    weights = {f"c_{unit}_ff": 20.0 * count for unit, count in zip(model.UNITS, units)}
    return {"weights": weights, "hold": {"c_hold_ff": c_hold_ff},
            "offset": {"offset_lsb": offset_lsb, "decision_ns": decision_ns},
            "noise": {"noise_lsb": noise_lsb, "alpha": alpha}}


def test_parasitic_follows_alpha():
    values = model.settings(ideal_blocks(alpha=0.8), 1.8, 27, 1)
    assert values["c_parasitic_ff"] == pytest.approx(20.0 * 256 * 0.25)
    values = model.settings(ideal_blocks(alpha=0.5), 1.8, 27, 1)
    assert values["c_parasitic_ff"] == pytest.approx(20.0 * 256)


def test_offset_keeps_the_comparator_share_with_its_sign():
    assert model.settings(ideal_blocks(offset_lsb=0.5), 1.8, 27, 1)["offset_lsb"] == pytest.approx(0.5)
    assert model.settings(ideal_blocks(offset_lsb=-0.5), 1.8, 27, 1)["offset_lsb"] == pytest.approx(-0.5)

    # Bit 7 at 130 of 258 units flips at 256 * 130 / 258 - 128 = +0.992 LSB by itself
    values = model.settings(ideal_blocks(offset_lsb=0.5, msb_units=130), 1.8, 27, 1)
    assert values["offset_lsb"] == pytest.approx(0.5 - (256 * 130 / 258 - 128))


def test_settings_give_every_model_setting():
    values = model.settings(ideal_blocks(c_hold_ff=4770.0, decision_ns=1.45), 1.62, -40, 7)
    print(f"settings: {sorted(values)}")
    assert sorted(values) == sorted(model.SETTINGS)
    assert values["vref"] == pytest.approx(1.62)
    assert values["vcm"] == pytest.approx(0.81)
    assert values["c_hold_ff"] == pytest.approx(4770.0)
    assert values["decision_ns"] == pytest.approx(1.45)
    assert (values["temp"], values["seed"]) == (-40, 7)


def test_settings_refuse_impossible_figures():
    for alpha in (0.0, 1.0, 1.2, -0.3):
        with pytest.raises(BlockError):
            model.settings(ideal_blocks(alpha=alpha), 1.8, 27, 1)
    with pytest.raises(BlockError):
        model.settings(ideal_blocks(noise_lsb=-0.01), 1.8, 27, 1)
    for c_hold_ff in (0.0, -4800.0):
        with pytest.raises(BlockError, match="c_hold_ff"):
            model.settings(ideal_blocks(c_hold_ff=c_hold_ff), 1.8, 27, 1)
    for decision_ns in (0.0, -1.2):
        with pytest.raises(BlockError, match="decision_ns"):
            model.settings(ideal_blocks(decision_ns=decision_ns), 1.8, 27, 1)
    broken = ideal_blocks()
    broken["weights"]["c_b3_ff"] = 0.0
    with pytest.raises(BlockError):
        model.settings(broken, 1.8, 27, 1)
    del broken["weights"]["c_b3_ff"]
    with pytest.raises(KeyError):
        model.settings(broken, 1.8, 27, 1)


def test_figures_read_from_print_and_echo_lines():
    log = "\n".join([
        "Circuit: cap_weights",
        "c_b7_ff = 2.703600e+03",
        "offset_lsb = -0.0703125",
        "alpha = 0.86351",
        "note: integration ends = when lp reaches",
        "Doing analysis at TEMP = 27.000000",
    ])
    figures = blocks.read_figures(log)
    assert figures["c_b7_ff"] == pytest.approx(2703.6)
    assert figures["offset_lsb"] == pytest.approx(-0.0703125)
    assert figures["alpha"] == pytest.approx(0.86351)
    assert "note" not in figures


def context(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return blocks.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8, 27, 1)


def test_deck_runs_and_gives_its_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    (tmp_path / "deck.sp").write_text("probe deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
                                      "let current_ma = -i(v1) * 1000\necho \"current_ma = $&current_ma\"\n.endc\n.end\n")
    figures = blocks.run_deck(context(tmp_path), "deck.sp", "probe", ["current_ma"])
    assert figures["current_ma"] == pytest.approx(1.0)


def test_deck_without_its_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    (tmp_path / "deck.sp").write_text("probe deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BlockError, match="current_ma was not printed"):
        blocks.run_deck(context(tmp_path), "deck.sp", "probe", ["current_ma"])


def test_deck_with_an_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    (tmp_path / "deck.sp").write_text("probe deck\nx1 a 0 no_such_cell\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BlockError):
        blocks.run_deck(context(tmp_path), "deck.sp", "probe", [])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BlockError, match="no such deck"):
        blocks.run_deck(context(tmp_path), "benches/no_such_deck.sp", "probe", [])


def test_missing_environment_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BlockError, match="SIGNOFF_HEADER"):
        blocks.context_from_environment()


def run_environment(tmp_path, monkeypatch, seed, header="* tt\n.option seed=1 \n.temp 27\n"):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* empty\n")
    settings = {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": tmp_path / "header.spice",
                "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "tt",
                "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)


def test_seed_is_read_from_the_environment(tmp_path, monkeypatch):
    run_environment(tmp_path, monkeypatch, "4", header="* tt sample 4\n.option seed=4 \n")
    assert blocks.context_from_environment().seed == 4


def test_missing_seed_fails(tmp_path, monkeypatch):
    run_environment(tmp_path, monkeypatch, None)
    with pytest.raises(BlockError, match="SIGNOFF_SEED is not set"):
        blocks.context_from_environment()


def test_unreadable_seed_fails(tmp_path, monkeypatch):
    for text in ("one", "2.5", "0", "-3"):
        run_environment(tmp_path, monkeypatch, text)
        with pytest.raises(BlockError):
            blocks.context_from_environment()


def test_empty_seed_takes_the_header_seed(tmp_path, monkeypatch):
    run_environment(tmp_path, monkeypatch, "", header="* tt\n.option seed=3 klu\n.temp 27\n")
    assert blocks.context_from_environment().seed == 3


def test_empty_seed_without_a_header_seed_fails(tmp_path, monkeypatch):
    run_environment(tmp_path, monkeypatch, "", header="* tt\n.temp 27\n")
    with pytest.raises(BlockError, match="0 .option seed lines"):
        blocks.context_from_environment()


def test_model_converts_code_centres_and_follows_its_offset(tmp_path):
    program = model.build(tmp_path)
    values = model.settings(ideal_blocks(alpha=0.86, noise_lsb=0.0), 1.8, 27, 1)
    for vin_lsb, code in [(0.5, 0), (1.5, 1), (127.5, 127), (128.5, 128), (254.5, 254), (255.5, 255)]:
        assert model.run(program, values, "dc", mode="dc", conversions=1, vin_lsb=vin_lsb) == [code]

    # An offset of +0.7 LSB moves the flip point up, so 128.5 reads 127
    values["offset_lsb"] = 0.7
    assert model.run(program, values, "dc", mode="dc", conversions=1, vin_lsb=128.5) == [127]
    values["offset_lsb"] = -0.7
    assert model.run(program, values, "dc", mode="dc", conversions=1, vin_lsb=127.5) == [128]


def test_model_with_an_unknown_mode_fails(tmp_path):
    program = model.build(tmp_path)
    values = model.settings(ideal_blocks(), 1.8, 27, 1)
    with pytest.raises(BlockError, match="failed with status 1"):
        model.run(program, values, "bad", mode="triangle", conversions=1)


def test_model_without_a_setting_fails(tmp_path):
    program = model.build(tmp_path)
    values = model.settings(ideal_blocks(noise_lsb=0.0), 1.8, 27, 1)
    assert model.run(program, values, "whole", mode="dc", conversions=1, vin_lsb=100.5) == [100]
    for name in model.SETTINGS:
        print(f"model without +{name}=")
        short = {key: value for key, value in values.items() if key != name}
        with pytest.raises(BlockError, match="failed with status 1"):
            model.run(program, short, f"without_{name}", mode="dc", conversions=1, vin_lsb=100.5)
        log = (tmp_path / f"without_{name}.log").read_text()
        assert f"setting +{name}= is missing" in log


# Stand-in for the model bench that writes one code fewer than it is asked for
SHORT_RECORD = """
module short_record;
    string  codes_path;
    integer conversions, codes_file;

    initial begin
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1);
        if (!$value$plusargs("conversions=%d", conversions)) $fatal(1);
        codes_file = $fopen(codes_path, "w");
        for (int index = 0; index < conversions - 1; index++) $fdisplay(codes_file, "%0d", index);
        $fclose(codes_file);
        $finish;
    end
endmodule
"""


def test_model_record_of_the_wrong_length_fails(tmp_path):
    source = tmp_path / "short_record.sv"
    source.write_text(SHORT_RECORD)
    program = tmp_path / "short_record.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(source)], check=True)
    values = model.settings(ideal_blocks(), 1.8, 27, 1)
    with pytest.raises(BlockError, match="wrote 2 codes, not 3"):
        model.run(program, values, "short", mode="dc", conversions=3)
