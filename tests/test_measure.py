import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

IDEAL = np.arange(64) * 5.625


# PHASE STATES

def test_ideal_states_are_all_in_order():
    assert measure.states_in_order(IDEAL + 40.0) == 64


def test_wrapped_phases_unwrap():
    wrapped = measure.wrap_deg(IDEAL - 170.0)
    assert measure.states_in_order(wrapped) == 64
    assert measure.rms_phase_error(wrapped) == pytest.approx(0, abs=1e-9)


def test_backward_rotation_is_out_of_order():
    assert measure.states_in_order(-IDEAL) == 0


def test_double_step_is_out_of_order():
    assert measure.states_in_order(2 * IDEAL) == 0


def test_swapped_states_are_caught():
    swapped = IDEAL.copy()
    swapped[[20, 21]] = swapped[[21, 20]]
    assert measure.states_in_order(swapped) == 61


def test_rms_phase_error_of_known_pattern():
    pattern = 2.0 * np.sin(2 * np.pi * 2 * np.arange(64) / 64)
    assert measure.rms_phase_error(IDEAL + pattern + 17.0) == pytest.approx(math.sqrt(2), rel=1e-9)
    assert measure.rms_phase_error(IDEAL + 2 * pattern) == pytest.approx(2 * math.sqrt(2), rel=1e-9)


def test_rms_phase_error_sees_a_reversed_sense():
    assert measure.rms_phase_error(-IDEAL) > 90


def test_phase_errors_sign():
    errors = measure.phase_errors(IDEAL + np.where(np.arange(64) == 10, 6.4, 0.0))
    assert errors[10] == pytest.approx(6.4 - 0.1, abs=1e-9)
    assert errors[11] == pytest.approx(-0.1, abs=1e-9)


def test_rms_gain_error():
    gains = np.full(64, -3.0)
    gains[:32] += 0.5
    gains[32:] -= 0.5
    assert measure.rms_gain_error(gains) == pytest.approx(0.5)
    assert measure.rms_gain_error(gains[::-1]) == pytest.approx(0.5)


@pytest.mark.parametrize("bad", [IDEAL[:63], np.append(IDEAL[:63], np.nan)])
def test_short_or_broken_state_lists_fail(bad):
    with pytest.raises(MeasureError):
        measure.states_in_order(bad)
    with pytest.raises(MeasureError):
        measure.rms_gain_error(bad)


# I/Q IMBALANCE

def cell_states(g_i, g_q, feedthrough=0j):
    return np.array([g_i + feedthrough, 1j * g_q, -g_i + feedthrough, -1j * g_q])


def test_imbalance_of_known_cells_in_both_orders():
    g_q = 10 ** (-0.5 / 20)
    assert measure.iq_imbalance_db(cell_states(1.0, g_q)) == pytest.approx(0.5, abs=1e-9)
    assert measure.iq_imbalance_db(cell_states(g_q, 1.0)) == pytest.approx(0.5, abs=1e-9)


def test_imbalance_removes_feedthrough():
    assert measure.iq_imbalance_db(cell_states(1.0, 1.0, 0.05 + 0.02j)) == pytest.approx(0, abs=1e-9)
    g_i, g_q = measure.cell_gains(cell_states(2.0, 1.0, 0.1))
    assert (g_i, g_q) == (pytest.approx(2.0), pytest.approx(1.0))


def test_imbalance_needs_four_states():
    with pytest.raises(MeasureError):
        measure.iq_imbalance_db([1, 1j, -1])
    with pytest.raises(MeasureError):
        measure.iq_imbalance_db([1, 0, -1, 0])


# S-PARAMETERS

FREQUENCY = np.linspace(2.2e9, 2.6e9, 41)


def test_worst_s11_in_band_in_both_orders():
    rising = np.interp(FREQUENCY, [2.2e9, 2.6e9], [0.05, 0.5]).astype(complex)
    worst_at_top = measure.worst_in_band_db(FREQUENCY, rising)
    worst_at_bottom = measure.worst_in_band_db(FREQUENCY, rising[::-1])
    assert worst_at_top == pytest.approx(20 * math.log10(0.05 + 0.45 * 0.75), abs=1e-6)
    assert worst_at_bottom == pytest.approx(worst_at_top, abs=1e-6)


def test_value_at_centre():
    values = np.exp(1j * np.linspace(0, 1, FREQUENCY.size)) * 0.5
    value = measure.at_frequency(FREQUENCY, values)
    assert measure.db(value) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.phase_deg(value) == pytest.approx(math.degrees(0.625), abs=1e-6)


def test_sweep_outside_band_fails():
    with pytest.raises(MeasureError):
        measure.worst_in_band_db(FREQUENCY[FREQUENCY < 2.4e9], np.full(np.count_nonzero(FREQUENCY < 2.4e9), 0.1))
    with pytest.raises(MeasureError):
        measure.at_frequency(np.array([2.3e9, 2.5e9]), np.array([0.1, 0.1]))


def test_non_finite_s_parameter_fails():
    values = np.full(FREQUENCY.size, 0.1, dtype=complex)
    values[3] = np.nan
    with pytest.raises(MeasureError):
        measure.worst_in_band_db(FREQUENCY, values)


# READING FILES

def test_wrdata_blocks(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text(" frequency g g\n 2.45e9 0.5 -0.25\n frequency g g\n 2.45e9 -1 0\n")
    blocks = measure.read_wrdata(path, 3, blocks=2)
    frequency, (gain,) = measure.complex_columns(blocks[1])
    assert frequency[0] == 2.45e9 and gain[0] == -1
    assert measure.complex_columns(blocks[0])[1][0][0] == 0.5 - 0.25j


@pytest.mark.parametrize("text", [
    "",
    " frequency g g\n",
    " frequency g g\n 2.45e9 0.5\n",
    " frequency g g\n 2.45e9 0.5 nan\n",
    " frequency g g\n 2.45e9 0.5 -0.2x5\n",
    " 2.45e9 0.5 -0.25\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "states.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 3)


def test_missing_file_and_wrong_block_count_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 3)
    path = tmp_path / "states.txt"
    path.write_text(" frequency g g\n 2.45e9 0.5 -0.25\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 3, blocks=64)


# TRANSIENT TONES

def test_tone_phasor_of_known_tone():
    time = np.linspace(0, 3e-9, 600, endpoint=False)
    wave = 0.3 * np.cos(2 * np.pi * 2.45e9 * time + math.radians(40)) + 0.9
    value = measure.tone_phasor(time, wave)
    assert abs(value) == pytest.approx(0.3, rel=1e-6)
    assert measure.phase_deg(value) == pytest.approx(40, abs=1e-4)
    lagging = measure.tone_phasor(time, 0.3 * np.cos(2 * np.pi * 2.45e9 * time - math.radians(40)))
    assert measure.phase_deg(lagging) == pytest.approx(-40, abs=1e-4)


def test_tone_phasor_with_trend_ignores_a_settling_level():
    # A DC level falling 20 mV over a record of 5.1 periods: the plain fit reads it into the tone.
    time = np.linspace(0, 5.1 / 2.45e9, 800, endpoint=False)
    ramp = 0.9 - 0.02 * time / time[-1]
    wave = 0.05 * np.cos(2 * np.pi * 2.45e9 * time + math.radians(-30)) + ramp
    plain = measure.tone_phasor(time, wave)
    value = measure.tone_phasor(time, wave, trend=True)
    assert abs(value) == pytest.approx(0.05, rel=1e-5)
    assert measure.phase_deg(value) == pytest.approx(-30, abs=1e-3)
    assert abs(abs(plain) / 0.05 - 1) > 1e-3


def test_tone_phasor_rejects_short_or_broken_records():
    time = np.linspace(0, 0.5e-9, 50)
    with pytest.raises(MeasureError):
        measure.tone_phasor(time, np.cos(time))
    time = np.linspace(0, 3e-9, 50)
    with pytest.raises(MeasureError):
        measure.tone_phasor(time, np.full(50, np.nan))


def test_compression_point_interpolates():
    levels = [-30, -20, -15, -10]
    assert measure.compression_point(levels, [10, 10, 9.5, 8.5]) == pytest.approx(-12.5)
    assert measure.compression_point(levels, [10, 10, 9.9, 9.8]) is None


def test_compression_point_needs_rising_levels():
    with pytest.raises(MeasureError):
        measure.compression_point([-10, -20], [10, 9])


# TRIM SEARCHES AND STEP EXTREMES

def test_step_extremes_of_known_steps():
    phases = measure.STEP_DEG * np.arange(64)
    phases[21] -= 2.0
    assert measure.step_extremes(phases) == pytest.approx((measure.STEP_DEG - 2.0, measure.STEP_DEG + 2.0))


def test_step_extremes_of_a_reversed_step():
    phases = measure.STEP_DEG * np.arange(64)
    phases[10], phases[11] = phases[11], phases[10]
    smallest, largest = measure.step_extremes(phases)
    assert smallest == pytest.approx(-measure.STEP_DEG)
    assert largest == pytest.approx(2 * measure.STEP_DEG)


def test_balance_code_between_codes_in_both_senses():
    rising = [-0.6, -0.4, -0.2, 0.1, 0.3, 0.5, 0.7, 0.9]
    assert measure.balance_code(rising) == pytest.approx(2 + 0.2 / 0.3)
    falling = [-value for value in rising]
    assert measure.balance_code(falling) == pytest.approx(2 + 0.2 / 0.3)
    assert measure.balance_code(rising[::-1]) == pytest.approx(7 - 2 - 0.2 / 0.3)


def test_balance_code_outside_the_range():
    assert measure.balance_code([0.3, 0.5, 0.7, 0.9]) == pytest.approx(-1.5)
    assert measure.balance_code([-0.9, -0.7, -0.5, -0.3]) == pytest.approx(4.5)


def test_margin_codes_reads_the_nearer_end():
    assert measure.margin_codes(2.5, 8) == 2.5
    assert measure.margin_codes(6.2, 8) == pytest.approx(0.8)
    assert measure.margin_codes(-1.5, 8) == -1.5


@pytest.mark.parametrize("bad", [[0.1], [0.1, float("nan")], [[0.1, 0.2]], [0.2, 0.2]])
def test_balance_code_rejects_bad_input(bad):
    with pytest.raises(MeasureError):
        measure.balance_code(bad)


# MODEL AGAINST TRANSISTORS, STATE BY STATE

def test_state_differences_ignore_a_common_offset():
    largest, rms = measure.state_error_differences(IDEAL, IDEAL + 12.0)
    assert largest == pytest.approx(0.0, abs=1e-12)
    assert rms == pytest.approx(0.0, abs=1e-12)


def test_state_differences_find_one_state_in_either_order():
    moved = IDEAL.copy()
    moved[5] += 0.32
    expected_rms = math.sqrt((0.32 * 63 / 64) ** 2 / 64 + 63 * (0.32 / 64) ** 2 / 64)
    for reference, other in ((IDEAL, moved), (moved, IDEAL)):
        largest, rms = measure.state_error_differences(reference, other)
        assert largest == pytest.approx(0.32 * 63 / 64)
        assert rms == pytest.approx(expected_rms)


def test_state_differences_need_64_phases():
    with pytest.raises(MeasureError):
        measure.state_error_differences(IDEAL[:63], IDEAL[:63])
    garbled = IDEAL.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        measure.state_error_differences(IDEAL, garbled)


# DIFFERENCE NOISE

def test_white_difference_noise_has_its_closed_form():
    top, delay, density = 1e9, 20e-9, 1e-8
    frequency = np.logspace(3, 9, 241)
    expected = math.sqrt(2 * density**2 * (top - math.sin(2 * math.pi * top * delay) / (2 * math.pi * delay)))
    found = measure.difference_noise(frequency, np.full(frequency.size, density), delay)
    assert found == pytest.approx(expected, rel=2e-3)


def test_slow_noise_cancels_in_the_difference():
    frequency = np.logspace(3, 10, 281)
    slow = 1e-6 / (1 + (frequency / 1e5) ** 2)
    fast = np.full(frequency.size, 1e-9)
    rms_slow = measure.difference_noise(frequency, slow, 20e-9)
    rms_fast = measure.difference_noise(frequency, fast, 20e-9)
    # Slow noise of 1 uV/rtHz to 100 kHz is about 0.4 mV rms, of which the 20 ns difference keeps 1 %.
    assert rms_slow < 0.02 * 1e-6 * math.sqrt(math.pi / 2 * 1e5)
    assert rms_fast == pytest.approx(math.sqrt(2 * 1e-18 * 1e10), rel=1e-2)
    assert measure.difference_noise(frequency, slow, 200e-9) > 5 * rms_slow


@pytest.mark.parametrize("frequency, density, delay", [
    ([1e3], [1e-9], 20e-9),
    ([1e6, 1e3], [1e-9, 1e-9], 20e-9),
    ([1e3, 1e6], [1e-9, float("nan")], 20e-9),
    ([1e3, 1e6], [1e-9, -1e-9], 20e-9),
    ([1e3, 1e6], [1e-9, 1e-9], 0),
])
def test_garbled_noise_input_fails(frequency, density, delay):
    with pytest.raises(MeasureError):
        measure.difference_noise(frequency, density, delay)
