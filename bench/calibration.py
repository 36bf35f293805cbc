"""Calibration of the chain: the model fitted from transistor runs, the FSM on the model, the 64 states on transistors.

Every ngspice run here simulates the same netlist in the same order, so each device keeps its
mismatch draw from run to run.
"""

import re
import subprocess
from pathlib import Path

import numpy as np

import measure
import model_fit
import spice_run
import state_table
import warm_start

ROOT = Path(__file__).resolve().parents[1]
CENTRE = "ac lin 1 2.45e9 2.45e9"
NOMINAL_SKEW = 3
REFINE_SKEWS = (0, NOMINAL_SKEW, 7)
PROBES = {"out": "v(rfout)", "bal_i": "v(xdut.bal_ip) - v(xdut.bal_in)",
          "bal_q": "v(xdut.bal_qn) - v(xdut.bal_qp)", "vm": "v(xdut.vm_p) - v(xdut.vm_n)"}
ORDER = ("out", "bal_i", "bal_q", "vm")

# -20 dBm into 50 ohm, as the incident wave's amplitude
TONE_V = 0.0316

# Detector and comparator figures are not fitted from the transistors yet. The gain is the one
# that gives det_cmp's held step at tt for a 0.15 dB step at this tone, and the offset is zero.
DETECTOR_GAIN, DETECTOR_OFFSET, COMPARATOR_OFFSET = 770.0, 1.2, 0.0

CAL_RUN = ("tb/cal_run_tb.sv", "rtl/kaibeam_ctrl.sv", "rtl/kaibeam_cal_fsm.sv", "rtl/kaibeam_decoder.sv",
           "model/kaibeam_model.sv")


def settings(state, trim, skew):
    """Alter lines for a point; a forced code holds until it is set back to -1, so every point sets all three."""
    forced = {"i": -1, "q": -1, "cm": -1}
    if isinstance(state, model_fit.Forced):
        forced[state.path], forced["cm"] = state.code, state.cm_code()
        state = state.state
    lines = [f"alter vstate_select dc = {state}", f"alter vtrim_select dc = {trim}", f"alter vskew_select dc = {skew}"]
    return lines + [f"alter v{path}_code_forced dc = {code}" for path, code in forced.items()]


def simulate(folder, name, points):
    """The probes at 2.45 GHz for each (state, trim, skew) point, from one ngspice run in its own folder."""
    work = folder / name
    work.mkdir(exist_ok=True)
    (work / "gains.txt").unlink(missing_ok=True)
    analysis = [CENTRE] + [f"let {probe} = {PROBES[probe]}" for probe in ORDER]
    analysis += [f"wrdata gains.txt {' '.join(ORDER)}", "destroy all"]
    body = warm_start.chain_body(ROOT / "bench/chain_sweep.sp")
    warm_start.run(work, name, body, [(settings(*point), analysis) for point in points],
                   control=["set appendwrite", "set wr_singlescale", "set wr_vecnames"], warm_lines=warm_start.OUTPUT_START)
    blocks = measure.read_wrdata(work / "gains.txt", 1 + 2 * len(ORDER), blocks=len(points))
    found = []
    for point, block in zip(points, blocks):
        columns = measure.complex_columns(block)[1]
        found.append(model_fit.Point(*point, {probe: column[0] for probe, column in zip(ORDER, columns)}))
    return found


def run_fsm(folder, parameters_file):
    """The calibration FSM on the model in Icarus: its figures, and the model's 64 states at its codes."""
    sources = [ROOT / source for source in CAL_RUN]
    image = folder / "cal_run.vvp"
    commands = [["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                ["vvp", "-n", str(image), f"+params={parameters_file}"]]
    for command in commands:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "cal_run.log").open("a").write(done.stdout + done.stderr)
        if done.returncode:
            raise measure.MeasureError(f"{command[0]} failed: {(done.stderr or done.stdout).strip()[:300]}")
    figures, states = {}, {}
    for line in done.stdout.splitlines():
        if match := re.match(r"\s*model_state\s+(\d+)\s+(\S+)\s+(\S+)\s*$", line):
            states[int(match[1])] = complex(float(match[2]), float(match[3]))
        elif match := re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line):
            figures[match[1]] = float(match[2])
    if sorted(states) != list(range(measure.STATES)):
        raise measure.MeasureError("the FSM run did not print the model's 64 states")
    for name in ("cal_cycles", "cal_done", "cal_fail", "trim_after_amplitude", "skew_after_skew",
                 "trim_after_refinement", "gain_trim", "skew_trim"):
        if name not in figures:
            raise measure.MeasureError(f"the FSM run did not print {name}")
    return figures, np.array([states[state] for state in range(measure.STATES)])


def main(folder):
    # BLOCK RUNS FOR THE MODEL
    points = simulate(folder, "fit", model_fit.fit_points(NOMINAL_SKEW, REFINE_SKEWS))
    parameters = model_fit.fit(points, TONE_V, DETECTOR_GAIN, DETECTOR_OFFSET, COMPARATOR_OFFSET)
    parameters_file = folder / "model_parameters.txt"
    model_fit.write(parameters, parameters_file, "fitted by bench/calibration.py from this run's transistor points")
    print(f"model_fit_residual = {parameters['fit_residual']:.5f}")

    nominal = {point.state: point["out"] for point in points
               if point.trim == model_fit.NOMINAL_TRIM and point.skew == NOMINAL_SKEW}
    print(f"iq_imbalance_before_db = {measure.iq_imbalance_db([nominal[state] for state in (0, 16, 32, 48)]):.4f}")

    # SKEW BALANCE ON THE TRANSISTORS
    by_skew = {(point.state, point.skew): point["out"] for point in points if point.trim == model_fit.NOMINAL_TRIM}
    compared = [measure.db(by_skew[8, skew]) - measure.db(by_skew[24, skew]) for skew in range(model_fit.SKEW_CODES)]
    balance = measure.balance_code(compared)
    print(f"skew_balance_code = {balance:.3f}")
    print(f"skew_margin_codes = {measure.margin_codes(balance, model_fit.SKEW_CODES):.3f}")

    # FSM ON THE MODEL
    figures, model_states = run_fsm(folder, parameters_file)
    if figures["cal_done"] != 1 or figures["cal_fail"] != 0:
        raise measure.MeasureError("the FSM ended without cal_done on the fitted model")
    trim, skew = int(figures["gain_trim"]), int(figures["skew_trim"])
    print(f"cal_cycles = {figures['cal_cycles']:.0f}")
    for name in ("trim_after_amplitude", "skew_after_skew", "trim_after_refinement"):
        print(f"{name} = {figures[name]:.0f}")
    table = model_fit.FITTED_STATES
    for name, pass_trim, pass_skew in (("amplitude", figures["trim_after_amplitude"], NOMINAL_SKEW),
                                       ("skew", figures["trim_after_amplitude"], figures["skew_after_skew"])):
        gains = [model_fit.model_gain(parameters, table[state], int(pass_trim), int(pass_skew)) for state in (0, 16, 32, 48)]
        print(f"iq_imbalance_after_{name}_db = {measure.iq_imbalance_db(gains):.4f}")

    # 64 STATES AT THE FSM'S CODES
    states = simulate(folder, "states", [(state, trim, skew) for state in range(measure.STATES)])
    gains = np.array([point["out"] for point in states])
    phases = np.degrees(np.angle(gains))
    transistor_error = measure.rms_phase_error(phases)
    model_error = measure.rms_phase_error(np.degrees(np.angle(model_states)))
    print(f"iq_imbalance_db = {measure.iq_imbalance_db(gains[[0, 16, 32, 48]]):.4f}")
    print(f"rms_phase_error_deg = {transistor_error:.4f}")
    print(f"rms_gain_error_db = {measure.rms_gain_error(20 * np.log10(abs(gains))):.4f}")
    print(f"model_rms_phase_error_deg = {model_error:.4f}")
    print(f"model_rms_gain_error_db = {measure.rms_gain_error(20 * np.log10(abs(model_states))):.4f}")
    print(f"model_error_deg = {abs(model_error - transistor_error):.4f}")
    largest, rms = measure.state_error_differences(phases, np.degrees(np.angle(model_states)))
    print(f"model_state_error_max_deg = {largest:.4f}")
    print(f"model_state_error_rms_deg = {rms:.4f}")

    # MODEL TERMS, EACH MADE IDEAL IN TURN
    decoder = state_table.read_table(ROOT / "build/gen/state_table.csv")
    codes = [(entry["i_sign"], entry["i_code"], entry["q_sign"], entry["q_code"]) for entry in decoder]
    for term in model_fit.MODEL_TERMS:
        ideal = model_fit.without(parameters, term)
        model_gains = [model_fit.model_gain(ideal, entry, trim, skew) for entry in codes]
        print(f"model_rms_phase_error_without_{term}_deg = {measure.rms_phase_error(np.degrees(np.angle(model_gains))):.4f}")
    print(f"states_in_order_calibrated = {measure.states_in_order(phases)}")
    smallest, largest = measure.step_extremes(phases)
    print(f"step_min_deg = {smallest:.3f}")
    print(f"step_max_deg = {largest:.3f}")


if __name__ == "__main__":
    measure.run_script("calibration", main, (spice_run.SimulationError,))
