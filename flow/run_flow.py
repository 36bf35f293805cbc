#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "kaibeam_ctrl"
PLATFORM = "sky130hd"
FLOW_MINUTES = 30
STA_MINUTES = 5
SIGNOFF_LIBERTY = ["sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ss_n40C_1v60.lib",
                   "sky130_fd_sc_hd__ff_n40C_1v95.lib"]


class FlowError(Exception):
    pass


def environment_path(name):
    value = os.environ.get(name, "")
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run(command, log, env, minutes):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                    cwd=log.parent, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {minutes} minutes, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def make_command(work):
    return ["make", "-C", str(environment_path("FLOW_HOME")),
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}"]


# FLOW SETTINGS
# The corners and their Liberty come from config.mk through the flow's own make, so that the
# timing below reads exactly what the flow repaired against.
def print_settings(work, env, names, log):
    text = run(make_command(work) + ["-s"] + [f"print-{name}" for name in names], work / log, env, 2)
    settings = {}
    for line in text.splitlines():
        key, _, value = line.partition(":")
        if key in names:
            settings[key] = value.split()
    missing = [name for name in names if not settings.get(name)]
    if missing:
        raise FlowError(f"the flow did not give {', '.join(missing)}")
    return settings


def flow_settings(work, env):
    settings = print_settings(work, env, ["CORNERS", "SDC_FILE"], "settings.log")
    corners = settings["CORNERS"]
    if len(set(corners)) != len(corners):
        raise FlowError(f"a corner is named twice in {' '.join(corners)}")
    lib_keys = [f"{corner.upper()}_LIB_FILES" for corner in corners]
    settings.update(print_settings(work, env, lib_keys, "liberty.log"))
    for key in lib_keys:
        for lib in settings[key]:
            if not Path(lib).is_file():
                raise FlowError(f"missing Liberty {lib}")

    check_liberty(lib for key in lib_keys for lib in settings[key])
    return settings


# Every corner that the decoder path is judged at must be one of the flow's own.
def check_liberty(libs):
    timed = {Path(lib).name for lib in libs}
    untimed = [name for name in SIGNOFF_LIBERTY if name not in timed]
    if untimed:
        raise FlowError(f"no corner reads {', '.join(untimed)}")


# ROUTE VIOLATIONS
# The metrics file and the router's last count must agree, to avoid reading a stale or partial run.
def route_violations(logs):
    metrics_file = logs / "5_2_route.json"
    log_file = logs / "5_2_route.log"
    if not metrics_file.is_file() or not log_file.is_file():
        raise FlowError("the detailed router left no log or metrics")
    metrics = json.loads(metrics_file.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("no final DRC count in the router's metrics")
    from_metrics = int(metrics["detailedroute__route__drc_errors"])

    log = log_file.read_text()
    if "Complete detail routing" not in log:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("no violation count in the router's log")
    from_log = int(counts[-1])
    if from_log != from_metrics:
        raise FlowError(f"router log says {from_log} violations, metrics say {from_metrics}")
    return from_log


# SIGN-OFF TIMING
def corner_timing(work, corner, libs, results, sdc, env):
    sta_env = dict(env, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_SDC=sdc, FLOW_LIBS=" ".join(libs))
    for key in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(sta_env[key]).is_file():
            raise FlowError(f"missing {sta_env[key]}")
    log = work / f"sta_{corner}.log"
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW_DIR / "sta.tcl")],
               log, sta_env, STA_MINUTES)
    return corner_slack(text, corner, log)


def corner_slack(text, corner, log):
    issues = re.findall(r"^check_setup lines (\d+)$", text, re.M)
    if len(issues) != 1:
        raise FlowError(f"no check_setup result in {log}")
    if int(issues[0]) != 0:
        raise FlowError(f"check_setup found unconstrained or unclocked items at {corner}, see {log}")

    slack = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"no {name} slack in {log}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {name} slack '{found[0]}' in {log}")
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} slack at {corner} is {found[0]}: no path was timed")
        slack[name] = value
    return slack


def worst(slack):
    if not slack:
        raise FlowError("no corner was timed")
    return min(slack.values())


def main():
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    environment_path("PDK_ROOT")

    run_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(run_dir) if run_dir else ROOT / "build") / "flow"
    if work.exists():
        shutil.rmtree(work)
    home = work / "home"
    home.mkdir(parents=True)

    # HOME may be empty in CI, and KLayout writes its settings there.
    env = dict(os.environ, HOME=str(home))

    settings = flow_settings(work, env)
    print(f"flow: ORFS in {work}, log {work / 'flow.log'}", file=sys.stderr)
    run(make_command(work) + ["finish"], work / "flow.log", env, FLOW_MINUTES)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(logs)

    # Each corner is timed in a session of its own, and the worst of every corner is judged.
    sdc = settings["SDC_FILE"][0]
    setup = {}
    hold = {}
    for corner in settings["CORNERS"]:
        libs = settings[f"{corner.upper()}_LIB_FILES"]
        slack = corner_timing(work, corner, libs, results, sdc, env)
        setup[corner] = slack["setup"]
        hold[corner] = slack["hold"]

    print(f"route_violations = {violations}")
    for corner in settings["CORNERS"]:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow FAILED: {error}", file=sys.stderr)
        sys.exit(1)
