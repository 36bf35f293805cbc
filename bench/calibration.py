"""Calibration of the chain: the model fitted from transistor runs, the FSM on the model, the 64 states on transistors.

Every ngspice run here simulates the same netlist in the same order, so each device keeps its
mismatch draw from run to run.
"""

import math
import os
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
SWEEP_POINTS = 41  # grid of one AC sweep over several channels

# The paths of a point are separated over these skew codes, all with skew bit 2 off: at ff_cold the
# output turns 0.17 degrees against the VM node when bit 2 switches, and a separation across it mixed
# two VGA gains, which left the model 1.2 degrees off the transistors in one state.
REFINE_SKEWS = (0, 1, NOMINAL_SKEW)

PROBES = {"out": "v(rfout)", "bal_i": "v(xdut.bal_ip) - v(xdut.bal_in)",
          "bal_q": "v(xdut.bal_qn) - v(xdut.bal_qp)", "vm": "v(xdut.vm_p) - v(xdut.vm_n)"}
ORDER = ("out", "bal_i", "bal_q", "vm")

# -20 dBm into 50 ohm, as the incident wave's amplitude
TONE_V = 0.0316

# Fixed detector figures for a bench that does not fit its own: the gain gives det_cmp's held step
# at tt for a 0.15 dB step at this tone, and the offset is zero.
DETECTOR_GAIN, DETECTOR_OFFSET, COMPARATOR_OFFSET = 770.0, 1.2, 0.0

# The detection path's level is the mean over the compared states.
COMPARED_STATES = (0, 16, 8, 24)

# First held difference, step and count of model_offset.sp's ramp.
OFFSET_RAMP = (-4.8e-3, 0.6e-3, 17)
NUMBER = r"([-+0-9.eE]+)"

CAL_RUN = ("tb/cal_run_tb.sv", "rtl/kaibeam_ctrl.sv", "rtl/kaibeam_cal_fsm.sv", "rtl/kaibeam_decoder.sv",
           "model/kaibeam_model.sv")


def settings(state, trim, skew):
    """Alter lines for a point; a forced code or sign holds until it is set back to -1, so every point sets all."""
    forced = {"i_code": -1, "q_code": -1, "cm_code": -1, "q_sign": -1}
    if isinstance(state, model_fit.Forced):
        forced[f"{state.path}_code"], forced["cm_code"] = state.code, state.cm_code()
        if state.path == "q":
            forced["q_sign"] = state.sign
        elif state.sign != model_fit.FITTED_STATES[state.state][0]:
            raise measure.MeasureError(f"the I sign of {state} cannot be forced")
        state = state.state
    lines = [f"alter vstate_select dc = {state}", f"alter vtrim_select dc = {trim}", f"alter vskew_select dc = {skew}"]
    return lines + [f"alter v{name}_forced dc = {value}" for name, value in forced.items()]


# CAL_CHANNEL_GHZ moves the tone of the chain points and the detector run to another channel of the
# band. CI leaves it unset.
def channel_hz(setting):
    """Tone frequency from CAL_CHANNEL_GHZ: 2.45 GHz when unset, and never outside the band."""
    if setting is None or setting.strip() == "":
        return measure.CENTRE_HZ
    try:
        frequency = float(setting) * 1e9
    except ValueError:
        raise measure.MeasureError(f"CAL_CHANNEL_GHZ must be a number of GHz, not '{setting}'") from None
    low, high = measure.BAND_HZ
    if not math.isfinite(frequency) or not low <= frequency <= high:
        raise measure.MeasureError(f"CAL_CHANNEL_GHZ must lie from {low / 1e9:g} to {high / 1e9:g} GHz, not '{setting}'")
    return frequency


def ghz_text(frequency):
    """A frequency as ngspice reads it, written as 2.45e9 is."""
    return f"{frequency / 1e9:.9g}e9"


def sweep_line(frequencies):
    """One AC analysis, so one operating point, that passes through every frequency given."""
    hertz = sorted({round(frequency) for frequency in frequencies})
    if not hertz or hertz[0] <= 0:
        raise measure.MeasureError("a sweep needs one or more positive frequencies")
    step = 0
    for frequency in hertz[1:]:
        step = math.gcd(step, frequency - hertz[0])
    count = 1 if step == 0 else (hertz[-1] - hertz[0]) // step + 1
    if count > 1 and (step < 1e6 or count > SWEEP_POINTS):
        raise measure.MeasureError(f"{', '.join(map(str, hertz))} Hz need a grid of {count} points {step} Hz apart")
    return f"ac lin {count} {ghz_text(hertz[0])} {ghz_text(hertz[-1])}"


def pick_rows(frequency, frequencies):
    """Row of each wanted frequency in a sweep's frequency column."""
    rows = {}
    for wanted in frequencies:
        index = int(np.argmin(abs(frequency - wanted)))
        if abs(frequency[index] - wanted) > wanted * 1e-6:
            raise measure.MeasureError(f"the sweep has no point at {wanted:g} Hz")
        rows[wanted] = index
    return rows


def sweep(folder, name, points, frequencies):
    """The probes at each frequency for each (state, trim, skew) point, from one ngspice run in its own folder."""
    work = folder / name
    work.mkdir(exist_ok=True)
    (work / "gains.txt").unlink(missing_ok=True)
    line = CENTRE if tuple(frequencies) == (measure.CENTRE_HZ,) else sweep_line(frequencies)
    analysis = [line] + [f"let {probe} = {PROBES[probe]}" for probe in ORDER]
    analysis += [f"wrdata gains.txt {' '.join(ORDER)}", "destroy all"]
    body = warm_start.chain_body(ROOT / "bench/chain_sweep.sp")
    warm_start.run(work, name, body, [(settings(*point), analysis) for point in points],
                   control=["set appendwrite", "set wr_singlescale", "set wr_vecnames"], warm_lines=warm_start.OUTPUT_START)
    blocks = measure.read_wrdata(work / "gains.txt", 1 + 2 * len(ORDER), blocks=len(points))
    found = {frequency: [] for frequency in frequencies}
    for point, block in zip(points, blocks):
        frequency, columns = measure.complex_columns(block)
        for wanted, row in pick_rows(frequency, frequencies).items():
            found[wanted].append(model_fit.Point(*point, {probe: column[row] for probe, column in zip(ORDER, columns)}))
    return found


def simulate(folder, name, points, frequency=measure.CENTRE_HZ):
    """The probes at one frequency for each (state, trim, skew) point, from one ngspice run in its own folder."""
    return sweep(folder, name, points, (frequency,))[frequency]


def detector_transfer(folder, points, frequency=measure.CENTRE_HZ, name="detector"):
    """The model's detector, driven at the VM output level of this run's compared states.

    Its gain is referred to their output level, as the model's is, and its tone is at the channel.
    """
    nominal = [point for point in points
               if point.state in COMPARED_STATES and point.trim == model_fit.NOMINAL_TRIM and point.skew == NOMINAL_SKEW]
    if sorted(point.state for point in nominal) != sorted(COMPARED_STATES):
        raise measure.MeasureError(f"the detector level needs one nominal point at each of states {COMPARED_STATES}")
    vm_level = TONE_V * np.mean([abs(point["vm"]) for point in nominal])
    out_level = TONE_V * np.mean([abs(point["out"]) for point in nominal])

    work = folder / name
    work.mkdir(exist_ok=True)
    body = spice_run.body_of(ROOT / "bench/model_detector.sp")
    body, count = re.subn(r"^\.param chain_level=\S+", f".param chain_level={vm_level:.6g}", body, flags=re.M)
    if count != 1:
        raise measure.MeasureError("model_detector.sp has no chain_level line")
    if frequency != measure.CENTRE_HZ:
        body, count = re.subn(r"(?<![\w.])2\.45e9\b", ghz_text(frequency), body)
        if count != 4:
            raise measure.MeasureError(f"model_detector.sp names 2.45e9 {count} times, expected 4 (two tones, one AC line)")
    log = spice_run.run(work, name, body)
    held = {key: float(value) for key, value in re.findall(rf"^(\w+) = {NUMBER}$", log.split("detector transfer")[-1], re.M)}
    return model_fit.detector_transfer(held, out_level)


def comparator_offsets(folder):
    """Each order's comparator offset, from a ramp of the held difference; the fixture carries no tone."""
    work = folder / "offset"
    work.mkdir(exist_ok=True)
    start, step, count = OFFSET_RAMP
    body = spice_run.body_of(ROOT / "bench/model_offset.sp")
    body, found = re.subn(r"^\.param start=\S+ step=\S+$", f".param start={start:.6g} step={step:.6g}", body, flags=re.M)
    if found != 1:
        raise measure.MeasureError("model_offset.sp has no ramp line")
    log = spice_run.run(work, "offset", body)
    decisions = [(int(float(first)), int(float(second)))
                 for first, second in re.findall(rf"^decision \d+ {NUMBER} {NUMBER}\s*$", log, re.M)]
    if len(decisions) != count:
        raise measure.MeasureError(f"model_offset.sp printed {len(decisions)} decisions, expected {count}")
    return model_fit.comparator_offsets(decisions, start, step)


def detection(folder, points, frequency=measure.CENTRE_HZ):
    """The model's detector and each order's comparator offset, from short runs of the detection path."""
    return detector_transfer(folder, points, frequency), comparator_offsets(folder)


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
    channel = channel_hz(os.environ.get("CAL_CHANNEL_GHZ"))
    if channel != measure.CENTRE_HZ:
        print(f"channel_ghz = {channel / 1e9:.4f}")

    # BLOCK RUNS FOR THE MODEL
    points = simulate(folder, "fit", model_fit.fit_points(NOMINAL_SKEW, REFINE_SKEWS), channel)
    detector, (offset_order1, offset_order2) = detection(folder, points, channel)
    parameters = model_fit.fit(points, TONE_V, detector.gain, detector.zero, offset_order1,
                               detector_range=(detector.range_low, detector.range_high),
                               comparator_offset_order2=offset_order2)
    parameters_file = folder / "model_parameters.txt"
    model_fit.write(parameters, parameters_file, "fitted by bench/calibration.py from this run's transistor points")
    print(f"model_fit_residual = {parameters['fit_residual']:.5f}")
    print(f"detector_gain = {detector.gain:.1f}")
    print(f"detector_zero_v = {detector.zero:.4f}")
    print(f"detector_range_low_v = {detector.range_low:.4f}")
    print(f"detector_range_high_v = {detector.range_high:.4f}")
    # Offsets as cmp_offset prints them, which is the model's negated.
    print(f"comparator_offset_mv = {-1000 * offset_order1:.3f}")
    print(f"comparator_offset_order2_mv = {-1000 * offset_order2:.3f}")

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
    states = simulate(folder, "states", [(state, trim, skew) for state in range(measure.STATES)], channel)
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
