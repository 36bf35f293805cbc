"""S11, S21, gain range and phase drift from the sparams run, printed as name = value."""

import measure

SKEW_CODES = 8
NOMINAL_SKEW = 3
STATE_SKEWS = (0, NOMINAL_SKEW, 7)
STATES = (0, 8, 16, 24, 32, 40, 48, 56)


def sweeps(path, count, columns=5):
    """Frequency and complex vectors of each block: s11 and s21 first, then any probes."""
    found = []
    for block in measure.read_wrdata(path, columns, blocks=count):
        frequency, vectors = measure.complex_columns(block)
        found.append((frequency, *vectors))
    return found


def main(folder):
    skews = sweeps(folder / "sparams_skew.txt", SKEW_CODES, columns=13)
    others = sweeps(folder / "sparams_states.txt", len(STATE_SKEWS) * (len(STATES) - 1))
    minimum = sweeps(folder / "sparams_min.txt", len(STATES))

    # State 0 over every skew code, the other states at the ends of the range and the nominal code
    maximum = [sweep[:3] for sweep in skews] + others
    nominal_block = STATE_SKEWS.index(NOMINAL_SKEW) * (len(STATES) - 1)
    at_nominal = [skews[NOMINAL_SKEW][:3]] + others[nominal_block:nominal_block + len(STATES) - 1]

    s11_worst = max(measure.worst_in_band_db(frequency, s11) for frequency, s11, _ in maximum)
    s11_low = max(measure.db(measure.at_frequency(frequency, s11, 2.3e9)) for frequency, s11, _ in maximum)
    s11_high = max(measure.db(measure.at_frequency(frequency, s11, 2.5e9)) for frequency, s11, _ in maximum)
    s21_max = [measure.db(measure.at_frequency(frequency, s21)) for frequency, _, s21 in maximum]
    print(f"s11_db = {s11_worst:.3f}")
    print(f"s11_2g3_db = {s11_low:.3f}")
    print(f"s11_2g5_db = {s11_high:.3f}")
    print(f"s21_db = {min(s21_max):.3f}")
    print(f"s21_best_db = {max(s21_max):.3f}")
    print(f"s21_nominal_skew_db = {min(measure.db(measure.at_frequency(frequency, s21)) for frequency, _, s21 in at_nominal):.3f}")

    high = [measure.at_frequency(frequency, s21) for frequency, _, s21 in at_nominal]
    low = [measure.at_frequency(frequency, s21) for frequency, _, s21 in minimum]
    ranges = [measure.db(gain_high) - measure.db(gain_low) for gain_high, gain_low in zip(high, low)]
    drifts = [abs(measure.wrap_deg(measure.phase_deg(gain_high) - measure.phase_deg(gain_low)))
              for gain_high, gain_low in zip(high, low)]
    print(f"vga_range_db = {min(ranges):.3f}")
    print(f"vga_phase_drift_deg = {max(drifts):.3f}")
    print(f"s21_min_gain_db = {max(map(measure.db, low)):.3f}")

    print_stages(skews[NOMINAL_SKEW])


def stage_gains(sweep):
    """Each stage's gain in dB at 2.45 GHz from one probed sweep (frequency, s11, s21, then the probes)."""
    frequency, _, out, hybrid, balun, vm, vga = sweep
    stages = [measure.at_frequency(frequency, probe) for probe in (hybrid, balun, vm, vga, out)]
    incident = 1.0
    ratios = (stages[0] / incident, stages[1] / stages[0], stages[2] / stages[1], stages[3] / stages[2], stages[4] / stages[3])
    return dict(zip(("hybrid", "balun", "vm", "vga", "buffer"), map(measure.db, ratios)))


def print_stages(sweep):
    for name, gain in stage_gains(sweep).items():
        print(f"stage_{name}_db = {gain:.3f}")


def one_point(folder):
    """S21 and the stage gains of the single point that SPARAMS_ONE_POINT runs."""
    sweep = sweeps(folder / "sparams_one.txt", 1, columns=13)[0]
    frequency, _, s21 = sweep[:3]
    print(f"s21_state0_db = {measure.db(measure.at_frequency(frequency, s21)):.3f}")
    print_stages(sweep)


if __name__ == "__main__":
    measure.run_script("sparams", main)
