import math

import pytest

from whisar.measure import (MeasureError, average_power, code_error, decode_code, falling_edges, highest_over,
                            logic_level, lowest_over, rising_edges, step_time, value_at)
from tests.waveforms import BITS, conversion_table


def decode(table, vdd=1.8, which=1):
    return decode_code(table["time"], table["done"], [table[name] for name in BITS], vdd, which)


def test_rising_edges_interpolate():
    print("rising edges: one crossing at 1.5 ns")
    assert rising_edges([0, 1e-9, 2e-9, 3e-9], [0, 0, 1.8, 1.8], 0.9) == [pytest.approx(1.5e-9)]
    assert rising_edges([0, 1e-9, 2e-9], [1.8, 0, 0], 0.9) == []


def test_falling_edges_interpolate():
    print("falling edges: one crossing at 2.25 ns, none on a rise")
    assert falling_edges([0, 1e-9, 2e-9, 3e-9], [1.8, 1.8, 1.2, 0], 0.9) == [pytest.approx(2.25e-9)]
    assert falling_edges([0, 1e-9, 2e-9], [0, 1.8, 1.8], 0.9) == []


def test_lowest_over_compares_sample_by_sample():
    # The lowest signal is not the lowest margin when the reference moves
    assert lowest_over([0.3, 0.1, 0.2], [0.0, -0.05, 0.15]) == pytest.approx(0.05)
    assert lowest_over([0.3, -0.1], [0.0, 0.02]) == pytest.approx(-0.12)
    with pytest.raises(MeasureError):
        lowest_over([0.1, 0.2], [0.0])


def test_value_at_outside_record_fails():
    with pytest.raises(MeasureError):
        value_at([0, 1], [0, 1], 2)


def test_logic_level_rejects_midrail():
    assert logic_level(0.1, 1.8) == 0
    assert logic_level(1.7, 1.8) == 1
    with pytest.raises(MeasureError):
        logic_level(0.9, 1.8)


@pytest.mark.parametrize("code", [0, 1, 2, 64, 127, 128, 170, 85, 254, 255])
def test_decode_known_codes(code):
    print(f"decode: code {code}")
    assert decode(conversion_table([code])) == code


def test_decode_bit_order_is_msb_first():
    # 1 and 128 differ only in bit order, so a swapped order shows
    assert decode(conversion_table([1])) == 1
    assert decode(conversion_table([128])) == 128


def test_decode_picks_the_requested_conversion():
    table = conversion_table([17, 200])
    assert decode(table, which=1) == 17
    assert decode(table, which=2) == 200


def test_decode_at_low_supply():
    assert decode(conversion_table([93], vdd=1.62), vdd=1.62) == 93


def test_decode_without_done_fails():
    table = conversion_table([5])
    table["done"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError):
        decode(table)


def test_decode_with_floating_bit_fails():
    table = conversion_table([5])
    table["data3"] = [0.9] * len(table["time"])
    with pytest.raises(MeasureError):
        decode(table)


def test_code_error_sign_and_floor():
    assert code_error(128, 128.5) == 0
    assert code_error(127, 128.5) == -1
    assert code_error(130, 128.5) == 2
    assert code_error(1, 1.5) == 0
    with pytest.raises(MeasureError):
        code_error(0, 300)


def test_average_power_constant_and_window():
    time = [0, 1e-6, 2e-6, 3e-6, 4e-6]
    power = [1e-6, 1e-6, 3e-6, 3e-6, 3e-6]
    print("average power: 3 uW over the last two microseconds")
    assert average_power(time, [power], 2e-6, 4e-6) == pytest.approx(3e-6)
    assert average_power(time, [power, power], 2e-6, 4e-6) == pytest.approx(6e-6)
    assert average_power(time, [power], 0, 1e-6) == pytest.approx(1e-6)


def test_average_power_ramp_is_its_midpoint():
    time = [k * 1e-7 for k in range(11)]
    power = [k * 1e-6 for k in range(11)]
    assert average_power(time, [power], 0, 1e-6) == pytest.approx(5e-6)
    assert average_power(time, [power], 0.25e-6, 0.75e-6) == pytest.approx(5e-6)


def test_average_power_bad_window_fails():
    with pytest.raises(MeasureError):
        average_power([0, 1], [[1, 1]], 0.5, 0.5)
    with pytest.raises(MeasureError):
        average_power([0, 1], [[1, 1]], 0, 2)
    assert math.isfinite(average_power([0, 1], [[1, 1]], 0, 1))


def test_highest_over_known_answer():
    supply = [1.8, 1.8, 1.7, 1.8]
    assert highest_over([0.9, 1.85, 1.76, 1.2], supply) == pytest.approx(0.06)


def test_highest_over_picks_the_worst_in_either_order():
    supply = [1.8, 1.8]
    assert highest_over([1.9, 1.6], supply) == pytest.approx(0.1)
    assert highest_over([1.6, 1.9], supply) == pytest.approx(0.1)


def test_highest_over_is_negative_inside_the_rail():
    assert highest_over([1.7, 1.5], [1.8, 1.8]) == pytest.approx(-0.1)


def test_highest_over_length_mismatch_fails():
    with pytest.raises(MeasureError):
        highest_over([1.0, 1.1], [1.8])
    with pytest.raises(MeasureError):
        highest_over([], [])


def test_step_time_finds_a_rising_and_a_falling_step():
    time = [0.0, 1.0, 2.0, 3.0]
    assert step_time(time, [0.0, 0.0, 1.0, 1.0], 0.0, 1.0) == pytest.approx(1.5)
    assert step_time(time, [1.0, 1.0, 1.0, 0.0], 1.0, 0.0) == pytest.approx(2.5)


def test_step_time_with_two_crossings_fails():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError):
        step_time(time, [0.0, 1.0, 0.0, 1.0], 0.0, 1.0)
    with pytest.raises(MeasureError):
        step_time(time, [0.0, 0.0, 0.0, 0.0], 0.0, 1.0)
