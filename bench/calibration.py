"""Calibration trims from transistor searches, and the 64 states at the chosen codes.

Every ngspice run here simulates the same netlist in the same order, so each device keeps its
mismatch draw from run to run.
"""

from pathlib import Path

import numpy as np

import measure
import spice_run

ROOT = Path(__file__).resolve().parents[1]
CENTRE = "ac lin 1 2.45e9 2.45e9"
NOMINAL_TRIM, NOMINAL_SKEW = 16, 3
TRIM_CODES, SKEW_CODES = 32, 8
REFINE_SPAN = 4


def control(points):
    """Control lines that run one AC point for each (state, trim, skew) and append its S21 to gains.txt."""
    lines = [".control", "set appendwrite", "set wr_singlescale", "set wr_vecnames"]
    for state, trim, skew in points:
        lines += [f"alter vstate_select dc = {state}", f"alter vtrim_select dc = {trim}", f"alter vskew_select dc = {skew}",
                  CENTRE, "let s21 = v(rfout)", "wrdata gains.txt s21", "destroy all"]
    return "\n".join(lines + [".endc"])


def simulate(folder, name, points):
    """S21 at 2.45 GHz for each point, from one ngspice run in its own folder."""
    work = folder / name
    work.mkdir(exist_ok=True)
    (work / "gains.txt").unlink(missing_ok=True)
    spice_run.run(work, name, spice_run.body_of(ROOT / "bench/calibration_chain.sp") + "\n" + control(points))
    blocks = measure.read_wrdata(work / "gains.txt", 3, blocks=len(points))
    return np.array([measure.complex_columns(block)[1][0][0] for block in blocks])


def compared_db(gains):
    """Amplitude of the first state over the second, in dB, for each pair: what the comparator judges."""
    return [measure.db(first) - measure.db(second) for first, second in gains]


def trim_sweep(folder, name, trims, skew):
    """States 0 and 16, which the amplitude pass compares, at each trim code."""
    points = [(state, trim, skew) for trim in trims for state in (0, 16)]
    return simulate(folder, name, points).reshape(len(trims), 2)


def imbalance(folder, name, trim, skew, known):
    """I/Q imbalance from states 0, 16, 32 and 48, given the first two."""
    rest = simulate(folder, name, [(32, trim, skew), (48, trim, skew)])
    return measure.iq_imbalance_db([*known, *rest])


def trim_search(folder, name, low, high, skew, found):
    """Binary search of the amplitude trim, one ngspice run a step; found collects the gains of states 0 and 16."""
    runs = []

    def compare(codes):
        runs.append(codes)
        gains = trim_sweep(folder, f"{name}{len(runs)}", codes, skew)
        found.update(zip(codes, gains))
        return compared_db(gains)

    code, asked = measure.binary_balance(compare, low, high)
    return code, asked


def main(folder):
    # PASS 1: I/Q AMPLITUDE, STATE 0 AGAINST 16
    found = {}
    before = trim_sweep(folder, "nominal", [NOMINAL_TRIM], NOMINAL_SKEW)[0]
    print(f"iq_imbalance_before_db = {imbalance(folder, 'before', NOMINAL_TRIM, NOMINAL_SKEW, before):.4f}")
    trim, asked = trim_search(folder, "amplitude", 0, TRIM_CODES - 1, NOMINAL_SKEW, found)
    print(f"trim_after_amplitude = {trim}")
    print(f"trim_codes_asked = {asked}")
    print(f"iq_imbalance_after_amplitude_db = {imbalance(folder, 'after_amplitude', trim, NOMINAL_SKEW, found[trim]):.4f}")

    # PASS 2: QUADRATURE SKEW, 45 AGAINST 135 DEGREES
    skew_runs = []

    def skew_compare(codes):
        skew_runs.append(codes)
        points = [(state, trim, code) for code in codes for state in (8, 24)]
        return compared_db(simulate(folder, f"skew{len(skew_runs)}", points).reshape(len(codes), 2))

    below, above, skew_found = measure.binary_bracket(skew_compare, 0, SKEW_CODES - 1)
    skew = min((below, above), key=lambda code: (abs(skew_found[code]), code))
    balance = measure.bracket_balance(below, above, skew_found)
    print(f"skew_after_skew = {skew}")
    print(f"skew_difference_db = {skew_found[skew]:.4f}")
    print(f"skew_balance_code = {balance:.3f}")
    print(f"skew_margin_codes = {measure.margin_codes(balance, SKEW_CODES):.3f}")
    print(f"skew_codes_asked = {len(skew_found)}")

    # PASS 3: AMPLITUDE REFINEMENT
    trim, _ = trim_search(folder, "refine", max(trim - REFINE_SPAN, 0), min(trim + REFINE_SPAN, TRIM_CODES - 1), skew, {})
    print(f"trim_after_refinement = {trim}")

    # 64 STATES AT THE CHOSEN CODES
    gains = simulate(folder, "states", [(state, trim, skew) for state in range(measure.STATES)])
    phases = np.degrees(np.angle(gains))
    print(f"iq_imbalance_db = {measure.iq_imbalance_db(gains[[0, 16, 32, 48]]):.4f}")
    print(f"rms_phase_error_deg = {measure.rms_phase_error(phases):.4f}")
    print(f"rms_gain_error_db = {measure.rms_gain_error(20 * np.log10(abs(gains))):.4f}")
    print(f"states_in_order_calibrated = {measure.states_in_order(phases)}")
    smallest, largest = measure.step_extremes(phases)
    print(f"step_min_deg = {smallest:.3f}")
    print(f"step_max_deg = {largest:.3f}")


if __name__ == "__main__":
    measure.run_script("calibration", main, (spice_run.SimulationError,))
