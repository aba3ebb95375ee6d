from pathlib import Path

import numpy as np
import pytest

from whisar.linearity import LinearityError, linearity, model_gap_lsb, read_codes, transitions

CASES = Path(__file__).parent / "cases"
HITS = 32
IDEAL = [128, 64, 32, 16, 8, 4, 2, 1]


def sar(weights):
    """A SAR quantiser with bit weights in LSB of the input, MSB first."""
    def quantise(vin):
        level, code = 0, 0
        for weight in weights:
            code *= 2
            if vin >= level + weight:
                level += weight
                code += 1
        return code
    return quantise


def ramp(quantise, start=-2, stop=258, hits=HITS):
    """Codes of a linear ramp, hits samples an LSB, each in the middle of its step."""
    steps = round((stop - start) * hits)
    return [quantise(start + (index + 0.5) / hits) for index in range(steps)]


def histogram_ramp(changes):
    """Codes whose histogram holds HITS at every code but those in changes."""
    hits = [2 * HITS] + [HITS] * 254 + [2 * HITS]
    for code, count in changes.items():
        hits[code] = count
    return np.repeat(np.arange(256), hits)


def test_ideal_ramp_has_no_dnl_or_inl():
    # Every inner code holds exactly 32 hits, so only rounding is left
    result = linearity(ramp(sar(IDEAL)))
    print(f"ideal ramp: DNL {result.dnl_lsb:.2e}, INL {result.inl_lsb:.2e} LSB")
    assert result.dnl_lsb < 1e-12
    assert result.inl_lsb < 1e-12
    assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[255]) and np.isnan(result.inl[0])
    assert result.inl[255] == pytest.approx(0, abs=1e-12)


def test_ideal_ramp_transitions_are_the_codes():
    levels = transitions(ramp(sar(IDEAL)), -2, 258)
    print("ideal ramp: T[k] = k LSB")
    assert np.isnan(levels[0])
    assert levels[1:] == pytest.approx(np.arange(1, 256), abs=1e-9)


def test_short_bit6_misses_codes_63_and_191():
    # 63 units on bit 6, the terminating unit of 2 keeping the full scale at 256 units
    codes = ramp(sar([128, 63, 32, 16, 8, 4, 2, 1]))
    result = linearity(codes)
    print(f"bit 6 short by one unit: DNL {result.dnl[63]:+.3f} at 63, {result.dnl[191]:+.3f} at 191, "
          f"{result.dnl[127]:+.3f} at 127")
    assert result.dnl[63] == pytest.approx(-1)
    assert result.dnl[191] == pytest.approx(-1)

    # Code 127 spans 126 to 128 LSB and the mean width is 253/254 LSB
    assert result.dnl[127] == pytest.approx(2 * 254 / 253 - 1)
    assert (result.dnl_code, result.dnl_lsb) == (127, pytest.approx(2 * 254 / 253 - 1))
    others = np.delete(result.dnl[1:255], [62, 126, 190])
    assert others == pytest.approx(254 / 253 - 1)

    levels = transitions(codes, -2, 258)
    assert levels[63] == pytest.approx(63) and levels[64] == pytest.approx(63)


def test_swapped_bits_5_and_6_show_where_they_toggle():
    result = linearity(ramp(sar([128, 32, 64, 16, 8, 4, 2, 1])))
    large = set(np.flatnonzero(np.abs(result.dnl) > 0.5).tolist())
    print(f"bits 5 and 6 swapped: {len(large)} codes beyond 0.5 LSB, worst {result.dnl_lsb:.1f} at {result.dnl_code}")

    # Codes 32 to 63 and 160 to 191 can't be reached, and 95 and 223 take their width
    assert large == set(range(32, 64)) | {95} | set(range(160, 192)) | {223}
    assert result.dnl[32:64] == pytest.approx(-1)
    assert result.dnl[95] == pytest.approx(32) and result.dnl[223] == pytest.approx(32)
    assert result.dnl_code == 95


def test_missing_code_is_dnl_of_minus_one():
    result = linearity(histogram_ramp({100: 0, 101: 2 * HITS}))
    print("missing code 100: DNL -1 there, +1 at 101")
    assert result.dnl[100] == pytest.approx(-1)
    assert result.dnl[101] == pytest.approx(1)
    assert result.inl[101] == pytest.approx(-1)
    assert result.inl[102] == pytest.approx(0, abs=1e-12)


def test_truncated_ramp_fails():
    print("ramp cut off at 200 LSB must fail")
    with pytest.raises(LinearityError, match="code 255"):
        linearity(ramp(sar(IDEAL), stop=200))
    with pytest.raises(LinearityError, match="code 255"):
        transitions(ramp(sar(IDEAL), stop=200), -2, 200)
    with pytest.raises(LinearityError, match="code 0"):
        linearity(ramp(sar(IDEAL), start=3))


def test_too_few_hits_fails():
    print("8 hits a code must fail, 20 must pass")
    with pytest.raises(LinearityError, match="hits a code"):
        linearity(ramp(sar(IDEAL), hits=8))
    assert linearity(ramp(sar(IDEAL), hits=20)).dnl_lsb < 1e-12


def test_codes_must_be_integers_in_range():
    with pytest.raises(LinearityError):
        linearity(np.full(8320, 2.5))
    with pytest.raises(LinearityError):
        linearity([0, 256] * 4160)
    with pytest.raises(LinearityError):
        linearity([])


@pytest.mark.parametrize("low, high", [(16, 48), (48, 16)])
def test_dnl_and_inl_signs_at_their_codes(low, high):
    # One code half an LSB narrow and one half an LSB wide keep the mean width
    result = linearity(histogram_ramp({100: low, 200: high}))
    sign = -1 if low < high else 1
    print(f"DNL {result.dnl[100]:+.2f} at 100 and {result.dnl[200]:+.2f} at 200, INL {result.inl[150]:+.2f} between")
    assert result.dnl[100] == pytest.approx(0.5 * sign)
    assert result.dnl[200] == pytest.approx(-0.5 * sign)
    assert result.dnl_lsb == pytest.approx(0.5)
    assert result.inl[101:201] == pytest.approx(0.5 * sign)
    assert result.inl[1:101] == pytest.approx(0, abs=1e-12)
    assert result.inl[201:] == pytest.approx(0, abs=1e-12)
    assert (result.inl_lsb, result.inl_code) == (pytest.approx(0.5), 101)


@pytest.mark.parametrize("outer, sign", [(HITS + 1, 1), (HITS - 1, -1)])
def test_inl_bow_sign(outer, sign):
    # Codes wide at the bottom and narrow at the top lift the middle transitions above the line
    changes = {code: outer for code in range(1, 65)}
    changes.update({code: 2 * HITS - outer for code in range(191, 255)})
    result = linearity(histogram_ramp(changes))
    print(f"INL bow: {result.inl[128]:+.3f} LSB at code 128")
    assert result.inl[128] == pytest.approx(2.0 * sign)
    assert result.inl_lsb == pytest.approx(2.0)
    assert 65 <= result.inl_code <= 191
    assert result.inl[result.inl_code] == pytest.approx(2.0 * sign)


@pytest.mark.parametrize("changes, worst, code", [
    ({10: 48, 120: 24, 240: 24}, 0.5, 10),
    ({10: 24, 120: 24, 240: 48}, 0.5, 240),
    ({10: 8, 120: 44, 240: 44}, -0.75, 10),
    ({10: 44, 120: 44, 240: 8}, -0.75, 240),
])
def test_worst_dnl_in_either_order(changes, worst, code):
    result = linearity(histogram_ramp(changes))
    print(f"worst DNL {result.dnl[result.dnl_code]:+.3f} at {result.dnl_code}")
    assert (result.dnl_code, result.dnl_lsb) == (code, pytest.approx(abs(worst)))
    assert result.dnl[code] == pytest.approx(worst)


@pytest.mark.parametrize("changes, worst, code", [
    ({50: 48, 100: 16, 150: 24, 200: 40}, 0.5, 51),
    ({50: 40, 100: 24, 150: 16, 200: 48}, -0.5, 151),
    ({50: 16, 100: 48, 150: 40, 200: 24}, -0.5, 51),
    ({50: 24, 100: 40, 150: 48, 200: 16}, 0.5, 151),
])
def test_worst_inl_in_either_order(changes, worst, code):
    result = linearity(histogram_ramp(changes))
    print(f"worst INL {result.inl[result.inl_code]:+.3f} at {result.inl_code}")
    assert (result.inl_code, result.inl_lsb) == (code, pytest.approx(abs(worst)))
    assert result.inl[code] == pytest.approx(worst)


def test_read_codes_with_padding():
    print("code record: three codes padded as Verilog writes them")
    assert read_codes(CASES / "codes_padded.dat") == [0, 17, 255]


@pytest.mark.parametrize("name", ["codes_word.dat", "codes_float.dat", "codes_negative.dat",
                                  "codes_256.dat", "codes_x.dat", "codes_blank.dat"])
def test_garbled_code_record_fails_at_its_line(name):
    print(f"code record: {name} must fail at line 3")
    with pytest.raises(LinearityError, match=":3:"):
        read_codes(CASES / name)


@pytest.mark.parametrize("name", ["codes_empty.dat", "absent.dat"])
def test_empty_or_missing_code_record_fails(name):
    print(f"code record: {name} must fail")
    with pytest.raises(LinearityError):
        read_codes(CASES / name)


def test_model_gap_in_both_directions():
    print("model gap: 1 LSB either way, 0 for equal codes")
    assert model_gap_lsb(5, 4) == 1
    assert model_gap_lsb(4, 5) == 1
    assert model_gap_lsb(200, 200) == 0
    assert model_gap_lsb(0, 255) == 255


@pytest.mark.parametrize("model, transistor", [(256, 4), (4, 256), (2.5, 4), (4, 2.5), (-1, 0), (True, 1)])
def test_model_gap_rejects_bad_codes(model, transistor):
    with pytest.raises(LinearityError):
        model_gap_lsb(model, transistor)
