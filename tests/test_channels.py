import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import calibration  # noqa: E402
import channels  # noqa: E402
import model_fit  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 360 / 64


def state_gains(phase_error_deg=0.0, gain_error_db=0.0):
    """64 states whose phase and gain errors alternate in sign, so their RMS is the error given."""
    sign = np.where(np.arange(64) % 2 == 0, 1.0, -1.0)
    phases = np.radians(STEP * np.arange(64) + sign * phase_error_deg)
    return 0.5 * 10 ** (sign * gain_error_db / 20) * np.exp(1j * phases)


# CHANNEL SETTING

def test_channel_defaults_to_centre():
    assert calibration.channel_hz(None) == 2.45e9
    assert calibration.channel_hz(" ") == 2.45e9
    assert calibration.channel_hz("2.3") == pytest.approx(2.3e9)


@pytest.mark.parametrize("setting", ["2.2", "2.6", "2300", "abc", "nan"])
def test_channel_outside_band_or_garbled_fails(setting):
    with pytest.raises(MeasureError):
        calibration.channel_hz(setting)


# SWEEP GRID

def test_centre_line_is_unchanged():
    assert calibration.sweep_line([2.45e9]) == calibration.CENTRE


def test_band_sweep_passes_every_channel():
    assert calibration.sweep_line([2.5e9, 2.3e9, 2.45e9, 2.4e9]) == "ac lin 5 2.3e9 2.5e9"
    assert calibration.sweep_line([2.3e9, 2.5e9]) == "ac lin 2 2.3e9 2.5e9"


def test_sweep_too_fine_fails():
    with pytest.raises(MeasureError):
        calibration.sweep_line([2.3e9, 2.3e9 + 1e3])
    with pytest.raises(MeasureError):
        calibration.sweep_line([2.3e9, 2.31e9, 2.5e9 + 1e6])


def test_rows_are_found_in_either_order():
    frequency = np.linspace(2.3e9, 2.5e9, 5)
    assert calibration.pick_rows(frequency, (2.5e9, 2.3e9)) == {2.5e9: 4, 2.3e9: 0}
    assert calibration.pick_rows(frequency[::-1], (2.5e9, 2.3e9)) == {2.5e9: 0, 2.3e9: 4}
    with pytest.raises(MeasureError):
        calibration.pick_rows(frequency, (2.42e9,))


def test_sweep_reads_each_channel_from_its_row(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(calibration.warm_start, "chain_body", lambda deck: "")
    lines = []

    def run(work, name, body, points, **keywords):
        lines.append(points[0][1][0])
        rows = ["frequency out.re out.im bal_i.re bal_i.im bal_q.re bal_q.im vm.re vm.im"]
        for frequency, value in ((2.3e9, 1.0), (2.35e9, 9.0), (2.4e9, 2.0), (2.45e9, 3.0), (2.5e9, -4.0)):
            rows.append(f"{frequency:e} {value} 0.5 1 0 1 0 1 0")
        (work / "gains.txt").write_text("\n".join(rows * len(points)) + "\n")

    monkeypatch.setattr(calibration.warm_start, "run", run)
    found = calibration.sweep(tmp_path, "fit", [(0, 16, 3), (16, 16, 3)], (2.5e9, 2.3e9, 2.45e9))
    assert lines == ["ac lin 5 2.3e9 2.5e9"]
    assert [point["out"] for point in found[2.5e9]] == [-4 + 0.5j, -4 + 0.5j]
    assert found[2.3e9][1]["out"] == 1 + 0.5j
    assert found[2.45e9][0]["out"] == 3 + 0.5j


def test_sweep_without_a_channel_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(calibration.warm_start, "chain_body", lambda deck: "")

    def run(work, name, body, points, **keywords):
        (work / "gains.txt").write_text("frequency a b c d e f g h\n2.3e9 1 0 1 0 1 0 1 0\n")

    monkeypatch.setattr(calibration.warm_start, "run", run)
    with pytest.raises(MeasureError):
        calibration.sweep(tmp_path, "fit", [(0, 16, 3)], (2.3e9, 2.5e9))


# FIGURES OF THE STATES

def test_state_figures_have_known_errors():
    figures = channels.state_figures(state_gains(phase_error_deg=1.0, gain_error_db=0.2))
    assert figures["rms_phase_error_deg"] == pytest.approx(1.0, rel=1e-6)
    assert figures["rms_gain_error_db"] == pytest.approx(0.2, rel=1e-6)
    assert figures["step_min_deg"] == pytest.approx(STEP - 2)
    assert figures["step_max_deg"] == pytest.approx(STEP + 2)
    assert figures["states_in_order"] == 64
    assert channels.state_figures(state_gains(phase_error_deg=1.5))["states_in_order"] == 0
    assert figures["iq_imbalance_db"] == pytest.approx(0.0, abs=1e-9)


def test_state_figures_read_imbalance_of_either_sign():
    gains = state_gains()
    low_i, low_q = gains.copy(), gains.copy()
    low_i[[0, 32]] *= 10 ** (-0.25 / 20)
    low_q[[16, 48]] *= 10 ** (-0.25 / 20)
    assert channels.state_figures(low_i)["iq_imbalance_db"] == pytest.approx(0.25, rel=1e-6)
    assert channels.state_figures(low_q)["iq_imbalance_db"] == pytest.approx(0.25, rel=1e-6)


def test_state_figures_need_64_states():
    with pytest.raises(MeasureError):
        channels.state_figures(state_gains()[:63])


def skew_points(difference_db):
    """States 8 and 24 at every skew code, 8 above 24 by difference_db[skew]."""
    points = []
    for skew, difference in enumerate(difference_db):
        points.append(model_fit.Point(8, model_fit.NOMINAL_TRIM, skew, {probe: 10 ** (difference / 20) for probe in calibration.ORDER}))
        points.append(model_fit.Point(24, model_fit.NOMINAL_TRIM, skew, {probe: 1.0 for probe in calibration.ORDER}))
    return points


def test_skew_balance_in_either_direction():
    rising = [0.15 * (skew - 2.5) for skew in range(8)]
    assert channels.skew_balance(skew_points(rising)) == pytest.approx(2.5)
    assert channels.skew_balance(skew_points([-value for value in rising])) == pytest.approx(2.5)
    assert channels.skew_balance(skew_points([0.15 * (skew - 6.6) for skew in range(8)])) == pytest.approx(6.6)


def test_skew_balance_needs_every_code():
    with pytest.raises(MeasureError):
        channels.skew_balance(skew_points([0.15 * (skew - 2.5) for skew in range(8)])[:-2])


def quadrature_parameters(balance, degrees_per_code):
    """Model parameters whose Q path turns by degrees_per_code a skew code and is in quadrature at balance."""
    turn = [np.exp(1j * np.radians(degrees_per_code * (skew - balance))) for skew in range(8)]
    cells = {0: {code: 1.0 for code in range(32)}, 1: {code: -1.0 for code in range(32)}}
    return {"vga": 1.0, "trim": [1.0] * 32, "cell_i": cells, "cell_q": {0: {code: 1j for code in range(32)}, 1: {code: -1j for code in range(32)}},
            "hybrid_i": [1.0] * 8, "hybrid_q": turn}


def test_model_skew_balance_in_either_direction():
    assert channels.model_skew_balance(quadrature_parameters(2.5, 2.0), 16) == pytest.approx(2.5, abs=0.01)
    assert channels.model_skew_balance(quadrature_parameters(2.5, -2.0), 16) == pytest.approx(2.5, abs=0.01)
    assert channels.model_skew_balance(quadrature_parameters(6.2, 2.0), -1) == pytest.approx(6.2, abs=0.01)


# WHOLE RUN ON STAND-INS

def fit_points(balance):
    points = skew_points([0.15 * (skew - balance) for skew in range(8)])
    for state in (0, 16, 32, 48):
        points.append(model_fit.Point(state, model_fit.NOMINAL_TRIM, calibration.NOMINAL_SKEW,
                                      {probe: state_gains()[state] for probe in calibration.ORDER}))
    return points


def stand_ins(monkeypatch, codes, failed=()):
    """Stand-ins for the simulations: the band's edge at 2.3 GHz has 2 degrees RMS at the centre's codes."""
    runs = []

    def sweep(folder, name, points, frequencies):
        runs.append(name)
        if name == "fit":
            return {frequency: fit_points(2.0 + frequency / 1e9 - 2.3) for frequency in frequencies}
        trim, skew = points[0][1:]
        found = {}
        for frequency in frequencies:
            error = 2.0 if (frequency == 2.3e9 and (trim, skew) == codes[2.45e9]) else 0.5
            found[frequency] = [model_fit.Point(state, trim, skew, {probe: gain for probe in calibration.ORDER})
                                for state, gain in enumerate(state_gains(error, 0.1))]
        return found

    def calibrate(folder, channel, points, offsets):
        trim, skew = codes[channel]
        figures = {"cal_done": 0 if channel in failed else 1, "cal_fail": 1 if channel in failed else 0, "cal_cycles": 104,
                   "gain_trim": trim, "skew_trim": skew, "trim_after_amplitude": trim, "skew_after_skew": skew,
                   "trim_after_refinement": trim, "model_fit_residual": 0.0, "iq_imbalance_before_db": 0.1,
                   "model_skew_balance_code": 2.5}
        return figures, state_gains(0.5, 0.1)

    monkeypatch.setattr(channels.calibration, "sweep", sweep)
    monkeypatch.setattr(channels.calibration, "comparator_offsets", lambda folder: (0.0, 0.0))
    monkeypatch.setattr(channels, "calibrate", calibrate)
    return runs


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_channels_share_runs_of_equal_codes(tmp_path, monkeypatch, capsys):
    codes = {2.3e9: (17, 1), 2.4e9: (16, 3), 2.45e9: (16, 3), 2.5e9: (15, 4)}
    runs = stand_ins(monkeypatch, codes)
    channels.main(tmp_path)
    assert runs == ["fit", "states_15_4", "states_16_3", "states_17_1"]
    figures = printed(capsys)
    assert float(figures["channel_2300_rms_phase_error_deg"]) == pytest.approx(0.5, abs=1e-4)
    assert float(figures["centre_codes_2300_rms_phase_error_deg"]) == pytest.approx(2.0, abs=1e-4)
    assert float(figures["centre_codes_2450_rms_phase_error_deg"]) == pytest.approx(0.5, abs=1e-4)
    assert float(figures["channel_2500_rms_gain_error_db"]) == pytest.approx(0.1, abs=1e-4)
    assert float(figures["channel_2300_skew_balance_code"]) == pytest.approx(2.0, abs=1e-4)
    assert float(figures["channel_2500_skew_margin_codes"]) == pytest.approx(2.2, abs=1e-4)
    assert figures["channel_2300_skew_trim"] == "1"
    assert figures["channel_2500_trim_margin_codes"] == "15"


def test_failed_channel_prints_no_state_figures(tmp_path, monkeypatch, capsys):
    codes = {2.3e9: (17, 1), 2.4e9: (16, 3), 2.45e9: (16, 3), 2.5e9: (31, 7)}
    runs = stand_ins(monkeypatch, codes, failed=(2.5e9,))
    channels.main(tmp_path)
    assert "states_31_7" not in runs
    figures = printed(capsys)
    assert figures["channel_2500_cal_fail"] == "1"
    assert "channel_2500_rms_phase_error_deg" not in figures
    assert "centre_codes_2500_rms_phase_error_deg" in figures
