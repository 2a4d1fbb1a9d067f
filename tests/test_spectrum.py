"""Coherent spectrum"""

from pathlib import Path

import numpy as np
import pytest

from measure.spectrum import (
    SpectrumError,
    analyse,
    coherent_cycles,
    coherent_frequency,
    load_codes,
    main,
    sndr_db,
)

CASES = Path(__file__).parent / "cases"


def quantised_sine(count, cycles, bits, spurs=(), amplitude=None):
    index = np.arange(count)
    levels = 2**bits
    amplitude = levels / 2 - 0.5 if amplitude is None else amplitude
    wave = amplitude * np.sin(2 * np.pi * cycles * index / count + 0.3) + levels / 2
    for spur_bin, amplitude in spurs:
        wave += amplitude * np.sin(2 * np.pi * spur_bin * index / count)
    return np.clip(np.floor(wave), 0, levels - 1).astype(int)


def test_coherent_choice_is_odd_co_prime_and_near_nyquist():
    print("checking the coherent frequency")
    assert coherent_cycles(32) == 15
    assert coherent_cycles(36) == 17
    assert coherent_cycles(100) == 49
    assert coherent_frequency(32) == pytest.approx(4.6875e6)
    with pytest.raises(SpectrumError):
        coherent_cycles(16)


def test_ideal_quantisers_give_their_textbook_sndr():
    print("checking 8-bit and 7-bit quantisers")
    count = 4096
    cycles = coherent_cycles(count)
    assert sndr_db(quantised_sine(count, cycles, 8)) == pytest.approx(49.9, abs=0.5)
    assert sndr_db(quantised_sine(count, cycles, 7)) == pytest.approx(43.9, abs=0.5)
    result = analyse(quantised_sine(32, 15, 8))
    assert result.signal_bin == 15
    assert result.sndr_db == pytest.approx(49.9, abs=1.5)


def test_largest_spur_is_found_in_either_order():
    print("checking the largest spur")
    count = 4096
    cycles = coherent_cycles(count)
    first = analyse(quantised_sine(count, cycles, 8, [(100, 4.0), (200, 2.0)], 120))
    second = analyse(quantised_sine(count, cycles, 8, [(100, 2.0), (200, 4.0)], 120))
    assert first.largest_spur_bin == 100
    assert second.largest_spur_bin == 200

    # Spurs of 4 and 2 codes on a 120-code tone, with 1/12 code squared of quantisation noise
    assert first.sfdr_db == pytest.approx(20 * np.log10(120 / 4), abs=0.2)
    assert second.sfdr_db == pytest.approx(20 * np.log10(120 / 4), abs=0.2)
    noise = (4**2 + 2**2) / 2 + 1 / 12
    assert first.sndr_db == pytest.approx(10 * np.log10(120**2 / 2 / noise), abs=0.2)


def test_tone_in_a_wrong_bin_fails():
    print("checking a tone in the wrong bin")
    with pytest.raises(SpectrumError, match="bin 13"):
        analyse(quantised_sine(32, 13, 8))
    with pytest.raises(SpectrumError):
        analyse(quantised_sine(32, 15, 8), cycles=13)


def test_record_that_is_not_coherent_fails():
    print("checking a tone off its bin")
    with pytest.raises(SpectrumError, match="not coherent"):
        analyse(quantised_sine(64, 31.3, 8))
    with pytest.raises(SpectrumError):
        analyse(quantised_sine(64, 32, 8), cycles=32)


def test_code_files_that_are_missing_or_garbled_fail():
    print("checking bad code files")
    with pytest.raises(SpectrumError, match="no code file"):
        load_codes(CASES / "no_such_codes.txt")
    with pytest.raises(SpectrumError, match="not a code"):
        load_codes(CASES / "codes_garbled.txt")
    with pytest.raises(SpectrumError, match="0 to 255"):
        load_codes(CASES / "codes_out_of_range.txt")
    with pytest.raises(SpectrumError, match="at least 32"):
        load_codes(CASES / "codes_short.txt")
    assert main(["spectrum", str(CASES / "codes_garbled.txt")]) == 1


def test_code_file_gives_figures(tmp_path, capsys):
    print("checking a good code file")
    path = tmp_path / "codes.txt"
    path.write_text(" ".join(str(c) for c in quantised_sine(32, 15, 8)) + "\n")
    assert main(["spectrum", str(path)]) == 0
    assert "signal_bin = 15" in capsys.readouterr().out
