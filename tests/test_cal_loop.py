import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import cal_loop  # noqa: E402
from measure import MeasureError  # noqa: E402

LOG = """Circuit: * cal_loop
loop_cal_cycles = 104
loop_cal_done = 1
loop_cal_fail = 0
loop_trim_after_amplitude = 15
loop_skew_after_skew = 3
loop_trim_after_refinement = 14
loop_gain_trim = 14
loop_skew_trim = 3
loop_end_ns = 2331.1
"""


# WORDS

def test_words_keep_amplitude_and_sign():
    step, real, imaginary = cal_loop.encode_words([0.02 - 0.01j, -0.005 + 0.04j])
    assert step == pytest.approx(0.04 / 32767)
    assert list(real) == [16384, -4096]
    assert list(imaginary) == [-8192, 32767]
    rebuilt = step * (real + 1j * imaginary)
    assert rebuilt == pytest.approx([0.02 - 0.01j, -0.005 + 0.04j], abs=step)


def test_word_resolves_a_hundredth_of_a_decibel():
    phasors = 0.03 * np.exp(1j * np.linspace(0, 2 * np.pi, 64))
    step, real, imaginary = cal_loop.encode_words(phasors)
    error_db = 20 * np.log10(np.abs(step * (real + 1j * imaginary)) / 0.03)
    assert np.max(np.abs(error_db)) < 0.01


def test_no_tone_gives_zero_words():
    step, real, imaginary = cal_loop.encode_words([0j, 0j])
    assert step == 1.0
    assert not real.any() and not imaginary.any()


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        cal_loop.encode_words([0.01, np.nan])
    with pytest.raises(MeasureError):
        cal_loop.encode_words([])


def test_twos_complement_round_trip():
    for value in (0, 1, -1, 32767, -32768, -4096):
        assert cal_loop.word_value(cal_loop.twos_complement(value)) == value
    assert cal_loop.twos_complement(-1) == 0xFFFF
    with pytest.raises(MeasureError):
        cal_loop.twos_complement(32768)


def test_word_file_puts_q_above_i(tmp_path):
    path = tmp_path / "words.hex"
    cal_loop.write_words(path, [1, -2], [-1, 3])
    assert path.read_text().split() == ["ffff0001", "0003fffe"]


def test_table_address_matches_the_wrapper():
    assert cal_loop.table_address(0, 0, 0) == 0
    assert cal_loop.table_address(0, 0, 1) == 1
    assert cal_loop.table_address(0, 1, 0) == 8
    assert cal_loop.table_address(1, 0, 0) == 256
    assert cal_loop.table_address(63, 31, 7) == 64 * 32 * 8 - 1


# CASES

def test_tone_settings():
    assert cal_loop.tone_scale(None) == 1.0
    assert cal_loop.tone_scale("off") == 0.0
    assert cal_loop.tone_scale("3") == pytest.approx(1.4125, abs=1e-4)
    assert cal_loop.tone_scale("-6") == pytest.approx(0.5012, abs=1e-4)
    with pytest.raises(MeasureError):
        cal_loop.tone_scale("loud")
    with pytest.raises(MeasureError):
        cal_loop.tone_scale("inf")


def test_offset_setting():
    assert cal_loop.offset_volts(None) == 0.0
    assert cal_loop.offset_volts("2.4") == pytest.approx(0.0024)
    assert cal_loop.offset_volts("-1.5") == pytest.approx(-0.0015)
    with pytest.raises(MeasureError):
        cal_loop.offset_volts("3 sigma")
    with pytest.raises(MeasureError):
        cal_loop.offset_volts("nan")


# CODES FROM THE LOG

def test_loop_figures_are_read():
    found = cal_loop.loop_figures(LOG)
    assert found["gain_trim"] == 14
    assert found["skew_trim"] == 3
    assert found["cal_cycles"] == 104
    assert found["cal_done"] == 1


def test_loop_without_an_end_fails():
    with pytest.raises(MeasureError):
        cal_loop.loop_figures("Circuit: * cal_loop\nNo. of Data Rows : 100\n")


def test_loop_with_a_figure_missing_fails():
    with pytest.raises(MeasureError):
        cal_loop.loop_figures(LOG.replace("loop_skew_trim = 3\n", ""))


def test_loop_with_both_flags_fails():
    with pytest.raises(MeasureError):
        cal_loop.loop_figures(LOG.replace("loop_cal_fail = 0", "loop_cal_fail = 1"))


def test_loop_figure_printed_twice_fails():
    with pytest.raises(MeasureError):
        cal_loop.loop_figures(LOG + "loop_gain_trim = 20\n")


def test_code_distance_takes_the_larger_trim():
    loop = {"gain_trim": 14, "skew_trim": 3}
    assert cal_loop.code_distance(loop, {"gain_trim": 16, "skew_trim": 3}) == 2
    assert cal_loop.code_distance(loop, {"gain_trim": 14, "skew_trim": 2}) == 1
    assert cal_loop.code_distance(loop, {"gain_trim": 13, "skew_trim": 6}) == 3


# WAVEFORM

def test_order1_edges_skip_order2():
    time = np.arange(0, 80e-9, 1e-9)
    clock = np.where(((time >= 50e-9) & (time < 60e-9)) | ((time >= 70e-9) & (time < 80e-9)), 1.8, 0.0)
    swap = np.where(time >= 60e-9, 1.8, 0.0)
    assert cal_loop.order1_edges(time, clock, swap, 1.8) == [pytest.approx(50e-9)]


def test_held_value_is_read_before_the_edge():
    time = np.array([0.0, 10e-9, 20e-9])
    values = np.array([0.0, 0.01, 0.05])
    assert cal_loop.held_before(time, values, [10.2e-9]) == [pytest.approx(0.01)]
