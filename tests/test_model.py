import pytest

from whisar import blocks, model
from whisar.blocks import BlockError


def ideal_blocks(alpha=0.8, offset_lsb=0.0, noise_lsb=0.05, msb_units=128):
    units = [msb_units, 64, 32, 16, 8, 4, 2, 1, 1]
    weights = {f"c_{unit}_ff": 20.0 * count for unit, count in zip(model.UNITS, units)}
    return {"weights": weights, "offset": {"offset_lsb": offset_lsb},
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


def test_settings_refuse_impossible_figures():
    for alpha in (0.0, 1.0, 1.2, -0.3):
        with pytest.raises(BlockError):
            model.settings(ideal_blocks(alpha=alpha), 1.8, 27, 1)
    with pytest.raises(BlockError):
        model.settings(ideal_blocks(noise_lsb=-0.01), 1.8, 27, 1)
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


def test_model_record_of_the_wrong_length_fails(tmp_path):
    program = model.build(tmp_path)
    values = model.settings(ideal_blocks(), 1.8, 27, 1)
    with pytest.raises(BlockError, match="failed with status 1"):
        model.run(program, values, "bad", mode="triangle", conversions=1)
