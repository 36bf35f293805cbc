"""S11, S21, gain range and phase drift from the sparams run, printed as name = value."""

import numpy as np

import measure

SKEW_CODES = 8
STATES = 8


def sweeps(path, count):
    found = []
    for block in measure.read_wrdata(path, 5, blocks=count):
        frequency, (s11, s21) = measure.complex_columns(block)
        found.append((frequency, s11, s21))
    return found


def main(folder):
    maximum = sweeps(folder / "sparams_max.txt", SKEW_CODES * STATES)
    minimum = sweeps(folder / "sparams_min.txt", STATES)

    s11_worst = max(measure.worst_in_band_db(frequency, s11) for frequency, s11, _ in maximum)
    s11_low = max(measure.db(measure.at_frequency(frequency, s11, 2.3e9)) for frequency, s11, _ in maximum)
    s11_high = max(measure.db(measure.at_frequency(frequency, s11, 2.5e9)) for frequency, s11, _ in maximum)
    s21_max = [measure.at_frequency(frequency, s21) for frequency, _, s21 in maximum]
    print(f"s11_db = {s11_worst:.3f}")
    print(f"s11_2g3_db = {s11_low:.3f}")
    print(f"s11_2g5_db = {s11_high:.3f}")
    print(f"s21_db = {min(map(measure.db, s21_max)):.3f}")
    print(f"s21_best_db = {max(map(measure.db, s21_max)):.3f}")

    mid = s21_max[4 * STATES:5 * STATES]
    s21_min = [measure.at_frequency(frequency, s21) for frequency, _, s21 in minimum]
    ranges = [measure.db(high) - measure.db(low) for high, low in zip(mid, s21_min)]
    drifts = [abs(measure.wrap_deg(measure.phase_deg(high) - measure.phase_deg(low))) for high, low in zip(mid, s21_min)]
    print(f"vga_range_db = {min(ranges):.3f}")
    print(f"vga_phase_drift_deg = {max(drifts):.3f}")
    print(f"s21_min_gain_db = {max(map(measure.db, s21_min)):.3f}")

    (block,) = measure.read_wrdata(folder / "sparams_stages.txt", 11, blocks=1)
    _, (hybrid, balun, vm, vga, out) = measure.complex_columns(block)
    incident = 1.0
    for name, gain in (("hybrid", hybrid[0] / incident), ("balun", balun[0] / hybrid[0]), ("vm", vm[0] / balun[0]),
                       ("vga", vga[0] / vm[0]), ("buffer", out[0] / vga[0])):
        print(f"stage_{name}_db = {measure.db(gain):.3f}")


if __name__ == "__main__":
    measure.run_script("sparams", main)
