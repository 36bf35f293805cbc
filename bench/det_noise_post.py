"""Noise of the detection path on vdet and on the held difference A - B, from the det_noise run."""

import numpy as np

import measure

# State A is sampled at the end of cycle 1 and state B at the end of cycle 2 of a 50 MHz decision.
SAMPLE_DELAY_S = 20e-9


def main(folder):
    block = measure.read_wrdata(folder / "det_noise.txt", 2, blocks=1)[0]
    frequency, density = block[:, 0], block[:, 1]
    if np.any(frequency <= 0):
        raise measure.MeasureError("det_noise.txt holds a frequency at or below 0")
    whole = np.sqrt(np.sum((density[1:] ** 2 + density[:-1] ** 2) / 2 * np.diff(frequency)))
    held = measure.difference_noise(frequency, density, SAMPLE_DELAY_S)
    print(f"vdet_noise_mv = {1000 * whole:.4f}")
    print(f"held_difference_noise_mv = {1000 * held:.4f}")


if __name__ == "__main__":
    measure.run_script("det_noise", main)
