import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

STA_TEXT = """check_setup lines 0
worst slack max -0.5310
worst slack min 0.1520
"""

LIB_DIR = "/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib"
ALL_LIBERTY = [f"{LIB_DIR}/{name}" for name in run_flow.SIGNOFF_LIBERTY]


# CORNER SLACK

def test_slack_known_answer_keeps_sign():
    slack = run_flow.corner_slack(STA_TEXT, "slow_cold", "sta.log")
    assert slack["setup"] == pytest.approx(-0.531, abs=1e-6)
    assert slack["hold"] == pytest.approx(0.152, abs=1e-6)


def test_missing_setup_slack_fails():
    text = STA_TEXT.replace("worst slack max -0.5310\n", "")
    with pytest.raises(FlowError, match="setup"):
        run_flow.corner_slack(text, "slow_cold", "sta.log")


def test_garbled_hold_slack_fails():
    text = STA_TEXT.replace("0.1520", "0.15x")
    with pytest.raises(FlowError, match="unreadable hold"):
        run_flow.corner_slack(text, "fast", "sta.log")


def test_untimed_slack_fails():
    text = STA_TEXT.replace("-0.5310", "1.0e+30")
    with pytest.raises(FlowError, match="no path"):
        run_flow.corner_slack(text, "slow_hot", "sta.log")


def test_unconstrained_items_fail():
    text = STA_TEXT.replace("check_setup lines 0", "check_setup lines 2")
    with pytest.raises(FlowError, match="check_setup"):
        run_flow.corner_slack(text, "slow_hot", "sta.log")


def test_no_check_setup_result_fails():
    with pytest.raises(FlowError):
        run_flow.corner_slack("", "slow_hot", "sta.log")


# WORST CORNER

def test_worst_picks_cold_in_either_order():
    assert run_flow.worst({"slow_hot": 0.279, "slow_cold": -0.431}) == pytest.approx(-0.431)
    assert run_flow.worst({"slow_cold": -0.431, "slow_hot": 0.279}) == pytest.approx(-0.431)


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        run_flow.worst({})


# CORNER LIBERTY

def test_all_signoff_liberty_passes():
    run_flow.check_liberty(ALL_LIBERTY)


def test_missing_cold_slow_liberty_fails():
    libs = [lib for lib in ALL_LIBERTY if "ss_n40C" not in lib]
    with pytest.raises(FlowError, match="ss_n40C_1v60"):
        run_flow.check_liberty(libs)


# ROUTE VIOLATIONS

def write_route(folder, metrics_count, log_counts, complete=True):
    (folder / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": metrics_count}))
    lines = [f"Number of violations = {count}" for count in log_counts]
    if complete:
        lines.append("Complete detail routing.")
    (folder / "5_2_route.log").write_text("\n".join(lines) + "\n")


def test_route_violations_reads_last_count(tmp_path):
    write_route(tmp_path, 3, [40, 3])
    assert run_flow.route_violations(tmp_path) == 3


def test_route_violations_disagreeing_counts_fail(tmp_path):
    write_route(tmp_path, 0, [40, 3])
    with pytest.raises(FlowError, match="metrics"):
        run_flow.route_violations(tmp_path)


def test_route_violations_unfinished_route_fails(tmp_path):
    write_route(tmp_path, 0, [0], complete=False)
    with pytest.raises(FlowError, match="did not complete"):
        run_flow.route_violations(tmp_path)


def test_route_violations_missing_files_fail(tmp_path):
    with pytest.raises(FlowError):
        run_flow.route_violations(tmp_path)
