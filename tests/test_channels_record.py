import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import channels_record  # noqa: E402

LIMITS = {"rms_phase_error_deg": 4.0, "rms_gain_error_db": 0.8, "iq_imbalance_db": 0.3}


def run_text(skew_margin=2.0, failed=(), phase=None):
    """A channels run in which channel 2500 has 2 degrees less margin than the others, as a log."""
    phase = phase or {}
    lines = []
    for index, channel in enumerate(channels_record.CHANNELS):
        prefix = f"channel_{channel}"
        fail = channel in failed
        figures = {"cal_done": 0 if fail else 1, "cal_fail": 1 if fail else 0, "gain_trim": 15 + index,
                   "skew_trim": 3, "trim_after_amplitude": 15, "skew_after_skew": 3, "trim_after_refinement": 15 + index,
                   "skew_balance_code": 3.2, "skew_margin_codes": skew_margin if channel == "2500" else 3.2,
                   "model_skew_balance_code": 3.1,
                   "trim_margin_codes": 15 - index}
        lines += [f"{prefix}_{name} = {value}" for name, value in figures.items()]
        if not fail:
            lines += [f"{prefix}_rms_phase_error_deg = {phase.get(channel, 0.65)}", f"{prefix}_rms_gain_error_db = 0.095",
                      f"{prefix}_iq_imbalance_db = 0.118"]
        lines += [f"centre_codes_{channel}_rms_phase_error_deg = {1.5 + index}",
                  f"centre_codes_{channel}_rms_gain_error_db = 0.1", f"centre_codes_{channel}_iq_imbalance_db = 0.2"]
    lines += ["fit_cpu_s = 612", "states_cpu_s = 455", "states_runs = 3"]
    return "\n".join(lines) + "\n"


def write_run(root, corner, text):
    folder = root / corner / "spec" / "channels" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_limits_come_from_the_specification():
    limits = channels_record.limits_of(channels_record.ROOT / "signoff/kaibeam.limits.toml")
    assert limits == LIMITS


def test_rows_of_one_corner(tmp_path):
    write_run(tmp_path, "tt", run_text())
    figures = channels_record.figures_of(channels_record.log_of(tmp_path, "tt"))
    assert channels_record.channel_row("tt", "2300", figures, LIMITS) == (
        "| tt | 2.30 | 15/3 | 15/3/15 | cal_done | 0.650 | 0.095 | 0.118 | 3.20 | 3.10 | 3.20 | 15 | yes |")
    assert channels_record.centre_row("tt", "2500", figures, LIMITS) == (
        "| tt | 2.50 | 17/3 | 4.500 | 0.100 | 0.200 | 2.00 | no |")
    assert channels_record.centre_row("tt", "2400", figures, LIMITS).endswith("| 2.500 | 0.100 | 0.200 | 3.20 | yes |")


def test_one_figure_over_its_limit_is_outside(tmp_path):
    figures = {"x_rms_phase_error_deg": 3.9, "x_rms_gain_error_db": 0.81, "x_iq_imbalance_db": 0.1}
    assert channels_record.within(figures, "x", LIMITS) == "no"
    figures["x_rms_gain_error_db"] = 0.79
    assert channels_record.within(figures, "x", LIMITS) == "yes"


def test_small_skew_margin_is_a_shortfall(tmp_path):
    write_run(tmp_path, "tt", run_text(skew_margin=0.6))
    figures = channels_record.figures_of(channels_record.log_of(tmp_path, "tt"))
    assert channels_record.reach_problems(figures, "2450") == []
    assert channels_record.reach_problems(figures, "2500") == ["skew margin of 0.60 codes (balance at 3.20)"]


def test_rails_and_cal_fail_are_shortfalls():
    figures = {"channel_2300_cal_done": 0, "channel_2300_cal_fail": 1, "channel_2300_gain_trim": 31,
               "channel_2300_skew_trim": 0, "channel_2300_skew_margin_codes": 1.5, "channel_2300_skew_balance_code": 5.5,
               "channel_2300_trim_after_amplitude": 17, "channel_2300_skew_after_skew": -1,
               "channel_2300_model_skew_balance_code": 0.99}
    assert channels_record.reach_problems(figures, "2300") == [
        "ended in cal_fail in the skew pass (the model balances at skew code 0.99 at trim 17)", "gain_trim railed at 31",
        "skew_trim railed at 0"]
    figures.update({"channel_2300_gain_trim": 0, "channel_2300_skew_trim": 7})
    assert channels_record.reach_problems(figures, "2300")[1:] == ["gain_trim railed at 0", "skew_trim railed at 7"]


def test_failed_channel_needs_no_state_figures(tmp_path):
    write_run(tmp_path, "tt", run_text(failed=("2300",)))
    figures = channels_record.figures_of(channels_record.log_of(tmp_path, "tt"))
    assert channels_record.channel_row("tt", "2300", figures, LIMITS).startswith("| tt | 2.30 | - | 15/3/15 | cal_fail | | | |")
    assert channels_record.reach_problems(figures, "2300") == ["ended in cal_fail in the refinement pass"]


def test_missing_state_figure_fails(tmp_path):
    write_run(tmp_path, "tt", run_text().replace("channel_2400_rms_gain_error_db = 0.095\n", ""))
    with pytest.raises(channels_record.RecordError, match="channel_2400_rms_gain_error_db"):
        channels_record.figures_of(channels_record.log_of(tmp_path, "tt"))


def test_run_without_figures_fails(tmp_path):
    write_run(tmp_path, "tt", "channels: ngspice failed on fit.sp\n")
    with pytest.raises(channels_record.RecordError, match="no figures"):
        channels_record.figures_of(channels_record.log_of(tmp_path, "tt"))


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "tt", run_text().replace("channel_2450_skew_trim = 3", "channel_2450_skew_trim = three"))
    with pytest.raises(channels_record.RecordError, match="channel_2450_skew_trim"):
        channels_record.figures_of(channels_record.log_of(tmp_path, "tt"))


def test_missing_corner_is_written_and_fails(tmp_path):
    write_run(tmp_path, "tt", run_text(phase={"2400": 4.2}))
    write_run(tmp_path, "ff_cold", run_text(skew_margin=0.4))
    target = tmp_path / "channels.md"
    assert channels_record.main(tmp_path, target) == 1
    text = target.read_text()
    assert "| tt | 2.40 | 16/3 | 15/3/16 | cal_done | 4.200 | 0.095 | 0.118 | 3.20 | 3.10 | 3.20 | 14 | no |" in text
    assert "| ss_hot | | | | failed |" in text
    assert "- ss_hot: " in text and "does not exist" in text
    assert "- ff_cold at 2.50 GHz: skew margin of 0.40 codes (balance at 3.20)." in text
    assert "0.00 codes. A spare code" in text and "a recentred bank would reach every channel recorded" in text
    assert "4 degrees RMS phase error" in text


def test_complete_record_passes(tmp_path):
    for corner in channels_record.CORNERS:
        write_run(tmp_path, corner, run_text())
    target = tmp_path / "channels.md"
    assert channels_record.main(tmp_path, target) == 0
    text = target.read_text()
    assert "Runs missing" not in text
    assert "Every channel at every corner recorded ended in cal_done" in text
    assert "| ff_cold | 612 | 455 | 3 |" in text
    assert text.count("| cal_done |") == 12


def test_spread_beyond_the_bank_is_explained():
    balances = {"tt": {"2300": 5.54, "2400": 3.95, "2450": 3.23, "2500": 2.52},
                "ss_hot": {"2300": 3.29, "2400": 2.15, "2450": 1.61, "2500": 1.08},
                "ff_cold": {"2300": 8.05, "2400": 6.21, "2450": 5.34, "2500": 4.5}}
    text = " ".join(channels_record.spread_text(balances))
    assert "falls by 3.02 codes at tt, 2.21 codes at ss_hot, 3.55 codes at ff_cold." in text
    assert "runs from 1.08 (ss_hot at 2.50 GHz) to 8.05 (ff_cold at 2.30 GHz)" in text
    assert "a spread of 6.97 codes" in text
    assert "grow about 1.39 times" in text
    text = " ".join(channels_record.spread_text({"tt": {"2300": 5.9, "2500": 1.2}}))
    assert "falls by 4.70 codes at tt" in text
    assert "a recentred bank would reach every channel recorded" in text


def test_failure_before_the_skew_pass_is_named():
    figures = {"x_trim_after_amplitude": -1, "x_skew_after_skew": -1, "x_model_skew_balance_code": 3.0}
    assert channels_record.failed_pass(figures, "x") == "before the skew pass"


def test_run_without_its_cost_fails(tmp_path):
    write_run(tmp_path, "tt", run_text().replace("states_runs = 3\n", ""))
    with pytest.raises(channels_record.RecordError, match="states_runs"):
        channels_record.figures_of(channels_record.log_of(tmp_path, "tt"))
