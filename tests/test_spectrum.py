import math

import numpy as np
import pytest

from whisar.spectrum import SpectrumError, enob, sfdr_db, sndr_db

LENGTH = 4096
CYCLES = 2039


def tone(cycles, amplitude, phase=0.0, length=LENGTH):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)


def quantise(vin, bits):
    """An ideal floor quantiser, vin in LSB."""
    return np.clip(np.floor(vin), 0, 2**bits - 1).astype(int)


@pytest.mark.parametrize("ratio, expected", [(100, 40.0), (10, 20.0)])
def test_second_tone_sets_the_sndr(ratio, expected):
    # 16-bit codes keep the quantisation noise 55 dB under the second tone
    vin = 32768 + tone(67, 25000) + tone(1201, 25000 / ratio, phase=0.7)
    result = sndr_db(quantise(vin, 16), 67)
    print(f"two tones {ratio}:1: SNDR {result:.3f} dB")
    assert result == pytest.approx(expected, abs=0.01)


def test_tone_at_nyquist_is_counted_once():
    # A tone of amplitude a at Nyquist holds a**2 of power, against a**2 / 2 for the sine
    vin = 32768 + tone(CYCLES, 25000) + 250 * np.cos(np.pi * np.arange(LENGTH))
    result = sndr_db(quantise(vin, 16), CYCLES)
    print(f"tone at Nyquist: SNDR {result:.3f} dB")
    assert result == pytest.approx(10 * math.log10(5000), abs=0.01)


def test_odd_record_length():
    vin = 32768 + tone(101, 25000, length=4095) + tone(2047, 250, length=4095)
    result = sndr_db(quantise(vin, 16), 101)
    print(f"4095 samples, second tone in the top bin: SNDR {result:.3f} dB")
    assert result == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("cycles", [67, CYCLES])
def test_ideal_8bit_quantiser(cycles):
    # A coherent sine repeats its quantisation error exactly, so the noise is
    # not quite the 1/12 LSB**2 of the uniform model. Amplitudes from 127 to
    # 128 LSB at seven phases gave 49.69 to 50.04 dB over 4096 samples.
    result = sndr_db(quantise(128 + tone(cycles, 127.5), 8), cycles)
    print(f"ideal 8 bits, {cycles} cycles: SNDR {result:.3f} dB, {enob(result):.3f} bits")
    assert result == pytest.approx(6.02 * 8 + 1.76, abs=0.25)


def test_enob_known_answers():
    assert enob(1.76) == pytest.approx(0)
    assert enob(6.02 * 8 + 1.76) == pytest.approx(8)
    assert enob(46.9) == pytest.approx(7.498, abs=1e-3)
    with pytest.raises(SpectrumError):
        enob(math.inf)


def test_record_not_coprime_fails():
    print("64 cycles in 4096 samples must fail")
    with pytest.raises(SpectrumError, match="coprime"):
        sndr_db(quantise(128 + tone(64, 100, phase=0.3), 8), 64)


@pytest.mark.parametrize("cycles", [2048, 3000, 0, -1, 2.5, True])
def test_bad_cycles_fail(cycles):
    print(f"sine named as {cycles!r} cycles must fail")
    with pytest.raises(SpectrumError):
        sndr_db(quantise(128 + tone(67, 100), 8), cycles)


def test_short_record_fails():
    with pytest.raises(SpectrumError, match="64"):
        sndr_db(quantise(128 + tone(5, 100, length=63), 8), 5)
    assert sndr_db(quantise(128 + tone(5, 100, length=64), 8), 5) > 30


def test_signal_not_in_its_bin_fails():
    print("sine at bin 101 named as 67 must fail")
    with pytest.raises(SpectrumError, match="bin 101"):
        sndr_db(quantise(128 + tone(101, 100), 8), 67)
    with pytest.raises(SpectrumError):
        sndr_db(np.full(LENGTH, 128), 67)
    with pytest.raises(SpectrumError):
        sndr_db(np.full(LENGTH, np.nan), 67)


@pytest.mark.parametrize("small, large", [(301, 1201), (1201, 301)])
def test_sfdr_takes_the_largest_spur(small, large):
    # Two spurs 40 dB and 60 dB under the signal, in either order of frequency
    vin = 32768 + tone(67, 25000) + tone(large, 250, phase=0.3) + tone(small, 25, phase=1.1)
    result = sfdr_db(quantise(vin, 16), 67)
    print(f"spurs at {large} and {small}: SFDR {result:.3f} dB")
    assert result == pytest.approx(40.0, abs=0.05)


def test_sfdr_checks_the_record_as_sndr_does():
    with pytest.raises(SpectrumError):
        sfdr_db(np.zeros(32), 3)
