import resource

import numpy as np

import calibration
import measure
import model_fit
import spice_run

CHANNELS_HZ = (2.3e9, 2.4e9, 2.45e9, 2.5e9)
FSM_FIGURES = ("cal_done", "cal_fail", "cal_cycles", "gain_trim", "skew_trim", "trim_after_amplitude",
               "skew_after_skew", "trim_after_refinement")


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def label(frequency):
    return f"{frequency / 1e6:.0f}"


def skew_balance(points):
    """Skew code at which states 8 and 24 read equal, from the nominal-trim points of every skew code."""
    by_skew = {(point.state, point.skew): point["out"] for point in points if point.trim == model_fit.NOMINAL_TRIM}
    missing = [skew for skew in range(model_fit.SKEW_CODES) if (8, skew) not in by_skew or (24, skew) not in by_skew]
    if missing:
        raise measure.MeasureError(f"states 8 and 24 lack points at skew codes {missing}")
    compared = [measure.db(by_skew[8, skew]) - measure.db(by_skew[24, skew]) for skew in range(model_fit.SKEW_CODES)]
    return measure.balance_code(compared)


def state_figures(gains):
    """Figures of the 64 complex gains of one set of codes at one frequency."""
    gains = np.asarray(gains, dtype=complex)
    phases = np.degrees(np.angle(gains))
    smallest, largest = measure.step_extremes(phases)
    return {"rms_phase_error_deg": measure.rms_phase_error(phases),
            "rms_gain_error_db": measure.rms_gain_error(20 * np.log10(abs(gains))),
            "iq_imbalance_db": measure.iq_imbalance_db(gains[[0, 16, 32, 48]]),
            "step_min_deg": smallest, "step_max_deg": largest,
            "states_in_order": measure.states_in_order(phases)}


def model_skew_balance(parameters, trim):
    """Skew code at which the model's states 8 and 24 read equal, at the trim that the skew pass runs at."""
    trim = int(trim) if trim >= 0 else model_fit.NOMINAL_TRIM
    table = model_fit.FITTED_STATES
    compared = [measure.db(model_fit.model_gain(parameters, table[8], trim, skew))
                - measure.db(model_fit.model_gain(parameters, table[24], trim, skew)) for skew in range(model_fit.SKEW_CODES)]
    return measure.balance_code(compared)


def calibrate(folder, channel, points, offsets):
    """The model fitted at one channel and the FSM run on it: its figures and the model's 64 states."""
    work = folder / f"channel_{label(channel)}"
    work.mkdir(exist_ok=True)
    detector = calibration.detector_transfer(work, points, channel)
    parameters = model_fit.fit(points, calibration.TONE_V, detector.gain, detector.zero, offsets[0],
                               detector_range=(detector.range_low, detector.range_high),
                               comparator_offset_order2=offsets[1])
    parameters_file = work / "model_parameters.txt"
    model_fit.write(parameters, parameters_file, f"fitted by bench/channels.py at {channel / 1e9:g} GHz")
    figures, model_states = calibration.run_fsm(work, parameters_file)
    figures["model_fit_residual"] = parameters["fit_residual"]
    nominal = {point.state: point["out"] for point in points
               if point.trim == model_fit.NOMINAL_TRIM and point.skew == calibration.NOMINAL_SKEW}
    figures["iq_imbalance_before_db"] = measure.iq_imbalance_db([nominal[state] for state in (0, 16, 32, 48)])
    figures["model_skew_balance_code"] = model_skew_balance(parameters, figures["trim_after_amplitude"])
    return figures, model_states


def report(prefix, figures):
    for name, value in figures.items():
        print(f"{prefix}_{name} = {value:.4f}" if isinstance(value, float) else f"{prefix}_{name} = {value}")


def main(folder):
    # FIT POINTS AT EVERY CHANNEL
    # The operating point is most of a point's cost, so one AC sweep a point serves all channels.
    fit_points = calibration.sweep(folder, "fit", model_fit.fit_points(calibration.NOMINAL_SKEW, calibration.REFINE_SKEWS),
                                   CHANNELS_HZ)
    offsets = calibration.comparator_offsets(folder)

    # CALIBRATION AT EACH CHANNEL
    results = {}
    for channel in CHANNELS_HZ:
        figures, model_states = calibrate(folder, channel, fit_points[channel], offsets)
        balance = skew_balance(fit_points[channel])
        figures["skew_balance_code"] = balance
        figures["skew_margin_codes"] = measure.margin_codes(balance, model_fit.SKEW_CODES)
        results[channel] = (figures, model_states)
    fitted = child_cpu_s()

    # 64 STATES AT EACH CHANNEL'S CODES, AT EVERY CHANNEL
    # Channels that ended on the same codes share one run. A channel that ended in cal_fail gets none.
    codes = {channel: (int(figures["gain_trim"]), int(figures["skew_trim"]))
             for channel, (figures, _) in results.items() if figures["cal_done"] == 1 and figures["cal_fail"] == 0}
    states = {}
    for trim, skew in sorted(set(codes.values())):
        states[trim, skew] = calibration.sweep(folder, f"states_{trim}_{skew}",
                                               [(state, trim, skew) for state in range(measure.STATES)], CHANNELS_HZ)
    finished = child_cpu_s()

    # FIGURES
    for channel, (figures, model_states) in results.items():
        prefix = f"channel_{label(channel)}"
        report(prefix, {name: int(figures[name]) for name in FSM_FIGURES})
        report(prefix, {name: float(figures[name]) for name in
                        ("skew_balance_code", "skew_margin_codes", "model_skew_balance_code", "iq_imbalance_before_db",
                         "model_fit_residual")})
        report(prefix, {"trim_margin_codes": int(measure.margin_codes(figures["gain_trim"], model_fit.TRIM_CODES))})
        if channel not in codes:
            continue
        gains = [point["out"] for point in states[codes[channel]][channel]]
        report(prefix, state_figures(gains))
        largest, rms = measure.state_error_differences(np.degrees(np.angle(gains)), np.degrees(np.angle(model_states)))
        report(prefix, {"model_state_error_max_deg": largest, "model_state_error_rms_deg": rms})
    if measure.CENTRE_HZ in codes:
        for channel in CHANNELS_HZ:
            gains = [point["out"] for point in states[codes[measure.CENTRE_HZ]][channel]]
            report(f"centre_codes_{label(channel)}", state_figures(gains))
    print(f"fit_cpu_s = {fitted:.0f}")
    print(f"states_cpu_s = {finished - fitted:.0f}")
    print(f"states_runs = {len(states)}")


if __name__ == "__main__":
    measure.run_script("channels", main, (spice_run.SimulationError,))
