"""Four-state transient with the decoder in d_cosim, judged window by window against AC runs of the same states."""

import csv
import os
from pathlib import Path

import numpy as np

import measure
import spice_run
import warm_start

ROOT = Path(__file__).resolve().parents[1]
SCHEDULE = [0, 8, 27, 45]
WINDOW_S = 10e-9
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


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    # Icarus can't restart after ngspice's reset, so the AC runs and the transient are two decks.
    points = [([f"alter vstate_select dc = {state}"],
               ["ac lin 1 2.45e9 2.45e9", "let s21 = v(rfout)", "wrdata chain_tran_ac.txt s21", "destroy all"])
              for state in SCHEDULE]
    (folder / "chain_tran_ac.txt").unlink(missing_ok=True)
    warm_start.run(folder, "chain_tran_ac", warm_start.chain_body(ROOT / "bench/chain_sweep.sp"), points,
                   control=["set appendwrite", "set wr_singlescale", "set wr_vecnames"], warm_lines=warm_start.OUTPUT_START)
    spice_run.run(folder, "chain_tran", spice_run.body_of(ROOT / "bench/chain_tran.sp"))
    reference = [measure.complex_columns(block)[1][0][0]
                 for block in measure.read_wrdata(folder / "chain_tran_ac.txt", 3, blocks=len(SCHEDULE))]
    (record,) = measure.read_wrdata(folder / "chain_tran_wave.txt", 16, blocks=1)
    time, source, output, pins, vga_tail = record[:, 0], record[:, 1], record[:, 2], record[:, 3:15], record[:, 15]
    lookup = state_of_pins(ROOT / "build/gen/state_table.csv")

    gains, seen = [], []
    for index in range(len(SCHEDULE)):
        end = (index + 1) * WINDOW_S
        inside = (time >= end - JUDGED_S) & (time <= end)
        gains.append(measure.tone_phasor(time[inside], output[inside]) / (measure.tone_phasor(time[inside], source[inside]) / 2))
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

    # VGA tail headroom in the last 5 ns after the 0 to 8 step
    after_step = (time >= 2 * WINDOW_S - JUDGED_S) & (time <= 2 * WINDOW_S)
    print(f"vga_tail_vds_mv = {1000 * vga_tail[after_step].min():.1f}")


if __name__ == "__main__":
    measure.run_script("chain_tran", main, (spice_run.SimulationError,))
