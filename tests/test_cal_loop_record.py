import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import cal_loop_record  # noqa: E402

RUN = """gain_trim = 15
skew_trim = 3
trim_after_amplitude = 15
skew_after_skew = 3
trim_after_refinement = 15
cal_done = 1
cal_fail = 0
cal_cycles = 104
model_gain_trim = 16
model_skew_trim = 3
code_distance = 1
last_held_mv = -12.5
fit_cpu_s = 80.2
loop_cpu_s = 300.4
"""


def write_run(root, case, where, text):
    folder = root / case / "spec" / "cal_loop" / where
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_run_is_recorded_and_met(tmp_path):
    write_run(tmp_path, "tt", "tt", RUN)
    (where, log), = cal_loop_record.runs_of(tmp_path / "tt")
    assert where == "tt"
    figures = cal_loop_record.figures_of(log)
    assert figures["code_distance"] == 1
    assert cal_loop_record.verdict(figures, "done") == "met"


def test_two_codes_apart_is_missed(tmp_path):
    write_run(tmp_path, "tt", "tt", RUN.replace("code_distance = 1", "code_distance = 2"))
    (_, log), = cal_loop_record.runs_of(tmp_path / "tt")
    figures = cal_loop_record.figures_of(log)
    assert cal_loop_record.verdict(figures, "done") == "missed"


def test_no_tone_must_fail():
    figures = {"cal_done": 1, "cal_fail": 0, "code_distance": 0}
    assert cal_loop_record.verdict(figures, "fail") == "missed"
    assert cal_loop_record.verdict({"cal_done": 0, "cal_fail": 1, "code_distance": 0}, "fail") == "met"


def test_run_without_figures_fails(tmp_path):
    write_run(tmp_path, "tt", "tt", "cal_loop: ngspice failed\n")
    (_, log), = cal_loop_record.runs_of(tmp_path / "tt")
    with pytest.raises(cal_loop_record.RecordError):
        cal_loop_record.figures_of(log)


def test_empty_case_folder_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(cal_loop_record.RecordError):
        cal_loop_record.runs_of(tmp_path / "tt")


def test_missing_cases_are_written_and_fail(tmp_path):
    write_run(tmp_path, "tt", "tt", RUN)
    target = tmp_path / "cal_loop.md"
    assert cal_loop_record.main(tmp_path, target) == 1
    text = target.read_text()
    assert "| tt | tt/tt | 15/3 | 16/3 | 1 | cal_done | 104 | 15/3/15 | -12.50 | 80, 300 | met |" in text
    assert "ss_hot: not run" in text


def test_too_many_cycles_is_missed(tmp_path):
    write_run(tmp_path, "tt", "tt", RUN.replace("cal_cycles = 104", "cal_cycles = 129"))
    (_, log), = cal_loop_record.runs_of(tmp_path / "tt")
    figures = cal_loop_record.figures_of(log)
    assert cal_loop_record.verdict(figures, "done") == "missed"


def test_mismatch_case_keeps_only_samples(tmp_path):
    write_run(tmp_path, "mismatch", "tt", RUN)
    write_run(tmp_path, "mismatch", "tt_sample_2", RUN.replace("gain_trim = 15", "gain_trim = 17"))
    write_run(tmp_path, "mismatch", "tt_sample_1", RUN)
    runs = cal_loop_record.runs_of(tmp_path / "mismatch", samples_only=True)
    assert [where for where, _ in runs] == ["tt_sample_1", "tt_sample_2"]
    assert cal_loop_record.figures_of(runs[1][1])["gain_trim"] == 17


def test_mismatch_case_without_samples_fails(tmp_path):
    write_run(tmp_path, "mismatch", "tt", RUN)
    with pytest.raises(cal_loop_record.RecordError):
        cal_loop_record.runs_of(tmp_path / "mismatch", samples_only=True)


def test_miss_is_listed_with_its_codes(tmp_path):
    for case in ("tt", "ss_hot", "ss_cold", "ff_cold", "tone_up_ff_cold", "offset_tt"):
        write_run(tmp_path, case, case, RUN)
    write_run(tmp_path, "mismatch", "tt_sample_1", RUN)
    write_run(tmp_path, "no_tone_tt", "tt", RUN)
    target = tmp_path / "cal_loop.md"
    assert cal_loop_record.main(tmp_path, target) == 0
    text = target.read_text()
    assert "## Misses" in text
    assert "no tone (no_tone_tt/tt) ended in cal_done after 104 cycles with codes 15/3" in text
    assert text.count("| met |") == 7


def test_failed_sample_keeps_the_others(tmp_path):
    write_run(tmp_path, "mismatch", "tt_sample_1", RUN)
    write_run(tmp_path, "mismatch", "tt_sample_2", RUN.replace("loop_cpu_s = 300.4\n", ""))
    target = tmp_path / "cal_loop.md"
    assert cal_loop_record.main(tmp_path, target) == 1
    text = target.read_text()
    assert "| tt, fixed-seed mismatch sample | mismatch/tt_sample_1 | 15/3 |" in text
    assert "| tt, fixed-seed mismatch sample | mismatch/tt_sample_2 | | | | | | | | | failed |" in text
    assert "tt_sample_2/command.log lacks loop_cpu_s" in text
