"""Four-state transient with the decoder in d_cosim, judged window by window against AC runs of the same states."""

import csv
import os
from pathlib import Path

import numpy as np

import measure
import spice_run
import warm_start

ROOT = Path(__file__).resolve().parents[1]
SCHEDULE = [8, 24, 0, 16]
TRIMS = [16, 16, 24, 24]
WINDOW_S = 20e-9
JUDGED_S = 5e-9
PHASE_TOLERANCE_DEG = 11.25
GAIN_TOLERANCE_DB = 2.0
PINS = ["i_sign", "i_code", "q_sign", "q_code"]


def state_of_pins(table_path):
    with open(table_path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    return {tuple(int(row[pin]) for pin in PINS): int(row["state"]) for row in rows}


def decoded_state(levels, vdd, lookup):
    bits = [int(level > vdd / 2) for level in levels]
    i_code = sum(bit << index for index, bit in enumerate(bits[1:6]))
    q_code = sum(bit << index for index, bit in enumerate(bits[7:12]))
    return lookup.get((bits[0], i_code, bits[6], q_code), -1)


def vga_drifts(transient, reference):
    """Each window's gain against its AC gain in dB, less the first window's."""
    if len(transient) != len(reference) or len(transient) < 2:
        raise measure.MeasureError("the VGA gains need two or more windows, each with its AC gain")
    error = [measure.db(gain) - measure.db(settled) for gain, settled in zip(transient, reference)]
    return [value - error[0] for value in error]


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise measure.MeasureError("no values to pick the largest from")
    return max(values, key=abs)


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    # Icarus can't restart after ngspice's reset, so the AC runs and the transient are two decks.
    points = [([f"alter vstate_select dc = {state}", f"alter vtrim_select dc = {trim}"],
               ["ac lin 1 2.45e9 2.45e9", "let s21 = v(rfout)",
                "let vga_gain = (v(xdut.vga_p) - v(xdut.vga_n))/(v(xdut.vm_p) - v(xdut.vm_n))",
                "wrdata chain_tran_ac.txt s21 vga_gain", "destroy all"])
              for state, trim in zip(SCHEDULE, TRIMS)]
    (folder / "chain_tran_ac.txt").unlink(missing_ok=True)
    warm_start.run(folder, "chain_tran_ac", warm_start.chain_body(ROOT / "bench/chain_sweep.sp"), points,
                   control=["set appendwrite", "set wr_singlescale", "set wr_vecnames"], warm_lines=warm_start.OUTPUT_START)
    spice_run.run(folder, "chain_tran", spice_run.body_of(ROOT / "bench/chain_tran.sp"))
    blocks = [measure.complex_columns(block)[1] for block in measure.read_wrdata(folder / "chain_tran_ac.txt", 5, blocks=len(SCHEDULE))]
    reference = [columns[0][0] for columns in blocks]
    vga_reference = [columns[1][0] for columns in blocks]
    (record,) = measure.read_wrdata(folder / "chain_tran_wave.txt", 20, blocks=1)
    time, source, output, pins, vga_tail = record[:, 0], record[:, 1], record[:, 2], record[:, 3:15], record[:, 15]
    vm, vga = record[:, 16] - record[:, 17], record[:, 18] - record[:, 19]
    lookup = state_of_pins(ROOT / "build/gen/state_table.csv")

    gains, vga_gains, seen = [], [], []
    for index in range(len(SCHEDULE)):
        end = (index + 1) * WINDOW_S
        inside = (time >= end - JUDGED_S) & (time <= end)
        gains.append(measure.tone_phasor(time[inside], output[inside]) / (measure.tone_phasor(time[inside], source[inside]) / 2))
        vga_gains.append(measure.tone_phasor(time[inside], vga[inside], trend=True)
                         / measure.tone_phasor(time[inside], vm[inside], trend=True))
        seen.append(decoded_state(pins[inside][-1], vdd, lookup))

    correct = 0
    for index, state in enumerate(SCHEDULE):
        phase_error = measure.wrap_deg(measure.phase_deg(gains[index] / gains[0]) - measure.phase_deg(reference[index] / reference[0]))
        gain_error = measure.db(gains[index]) - measure.db(reference[index])
        good = abs(phase_error) <= PHASE_TOLERANCE_DEG and abs(gain_error) <= GAIN_TOLERANCE_DB and seen[index] == state
        correct += good
        print(f"window{index + 1}_state = {seen[index]}")
        print(f"window{index + 1}_phase_error_deg = {float(phase_error):.3f}")
        print(f"window{index + 1}_gain_error_db = {gain_error:.3f}")
    print(f"states_correct = {correct}")
    print(f"distinct_states = {len(set(seen) - {-1})}")
    print(f"tran_s21_db = {measure.db(gains[0]):.3f}")

    # VGA tail headroom in the judged part of every window after a state change
    judged = [(time >= end - JUDGED_S) & (time <= end) for end in WINDOW_S * np.arange(2, len(SCHEDULE) + 1)]
    print(f"vga_tail_vds_mv = {1000 * min(vga_tail[inside].min() for inside in judged):.1f}")

    # VGA BIAS AFTER A STATE CHANGE
    # The VGA's gain in each window against its AC gain at the same codes, less the same figure of the
    # first window, whose bias starts settled.
    drift = vga_drifts(vga_gains, vga_reference)
    for index, value in enumerate(drift[1:], start=2):
        print(f"window{index}_vga_drift_db = {value:.4f}")
    print(f"vga_drift_db = {largest(drift[1:]):.4f}")


if __name__ == "__main__":
    measure.run_script("chain_tran", main, (spice_run.SimulationError,))
