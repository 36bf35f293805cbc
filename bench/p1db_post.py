"""Input P1dB from the stepped-tone transient, printed as name = value."""

import numpy as np

import measure

LEVELS_DBM = [-30, -24, -20, -16, -13, -10, -7, -4]
WINDOW_S = 6e-9
SETTLE_S = 3e-9


def main(folder):
    (record,) = measure.read_wrdata(folder / "p1db_wave.txt", 3, blocks=1)
    time, source, output = record.T
    gains = []
    for index, level in enumerate(LEVELS_DBM):
        inside = (time >= index * WINDOW_S + SETTLE_S) & (time <= (index + 1) * WINDOW_S)
        incident = measure.tone_phasor(time[inside], source[inside]) / 2
        expected = np.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        if abs(abs(incident) / expected - 1) > 0.01:
            raise measure.MeasureError(f"window {index} holds {abs(incident):.4g} V, not the {expected:.4g} V of {level} dBm")
        gains.append(measure.db(measure.tone_phasor(time[inside], output[inside]) / incident))
        print(f"gain_at_{abs(level)}dbm_db = {gains[-1]:.3f}")
    point = measure.compression_point(LEVELS_DBM, gains)
    print(f"p1db_reached = {int(point is not None)}")
    # Not reached in the sweep: the highest level is a lower bound of P1dB.
    print(f"input_p1db_dbm = {point if point is not None else LEVELS_DBM[-1]:.2f}")


if __name__ == "__main__":
    measure.run_script("p1db", main)
