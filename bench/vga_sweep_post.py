"""Gain and phase of the chain over vga_ctrl, from the vga_sweep run, printed as name = value."""

import numpy as np

import measure

# as bench/vga_sweep.sp
CONTROLS = np.array([0, 0.2, 0.4, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1])
STATES = (0, 8)


def sweeps(path):
    """S21 of each state over the controls, one row a state."""
    blocks = measure.read_wrdata(path, 3, blocks=len(STATES) * len(CONTROLS))
    values = np.array([measure.complex_columns(block)[1][0][0] for block in blocks])
    return values.reshape(len(STATES), len(CONTROLS))


def main(folder):
    values = sweeps(folder / "vga_sweep.txt")
    gains = 20 * np.log10(abs(values))
    phases = measure.wrap_deg(np.degrees(np.angle(values / values[:, -1:])))
    print(f"vga_sweep_range_db = {np.min(gains[:, -1] - gains[:, 0]):.3f}")
    print(f"vga_sweep_phase_drift_deg = {np.max(abs(phases)):.3f}")
    steepest = np.max(np.diff(gains, axis=1) / np.diff(CONTROLS))
    print(f"vga_sweep_steepest_db_per_tenth_vdd = {steepest / 10:.3f}")


if __name__ == "__main__":
    measure.run_script("vga_sweep", main)
