"""Draws the datasheet's plots.

With a sim folder (build/signoff) it reads the typical runs of `make characterise`; with --corners
and the spec folder of a `signoff run` (build/signoff/kaibeam/spec) it reads every corner's runs.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402


def run_folder(runs, bench, corner="tt"):
    folder = runs / f"kaibeam.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"plots: {folder} is missing; run `make characterise` first")
    return folder


def states_plot(runs, target):
    blocks = measure.read_wrdata(run_folder(runs, "chain_ac") / "chain_states.txt", 3, blocks=measure.STATES)
    gains = np.array([measure.complex_columns(block)[1][0][0] for block in blocks])
    phases = np.degrees(np.angle(gains))
    states = np.arange(measure.STATES)
    figure, (phase_axis, gain_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    phase_axis.plot(states, measure.phase_errors(phases), "o-", markersize=3)
    phase_axis.set_ylabel("phase error (deg)")
    phase_axis.set_title("chain_ac, schematic, tt, 2.45 GHz, nominal trims", fontsize=10)
    gain_axis.plot(states, 20 * np.log10(abs(gains)), "o-", markersize=3)
    gain_axis.set_ylabel("S21 (dB)")
    gain_axis.set_xlabel("phase state")
    for axis in (phase_axis, gain_axis):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target / "chain_ac_tt.png", dpi=90)


def sparams_plot(runs, target):
    blocks = measure.read_wrdata(run_folder(runs, "sparams") / "sparams_max.txt", 5, blocks=64)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for index, block in enumerate(blocks[4 * 8:5 * 8]):
        frequency, (s11, s21) = measure.complex_columns(block)
        axis.plot(frequency / 1e9, 20 * np.log10(abs(s21)), color="tab:blue", alpha=0.6, label="S21, states 0 to 56" if index == 0 else None)
        axis.plot(frequency / 1e9, 20 * np.log10(abs(s11)), color="tab:red", alpha=0.6, label="S11" if index == 0 else None)
    axis.axhline(-10, color="tab:red", linestyle=":")
    axis.axhline(-6, color="tab:blue", linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("sparams, schematic, tt, skew code 4, maximum gain", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(target / "sparams_tt.png", dpi=90)


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def corner_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"plots: {folder} is missing; it comes from `signoff run signoff/kaibeam.toml`")
    return folder


def calibrated_plot(spec, target):
    figure, (phase_axis, gain_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    states = np.arange(measure.STATES)
    for corner in CORNERS:
        blocks = measure.read_wrdata(corner_folder(spec, "calibration", corner) / "states" / "gains.txt", 9, blocks=measure.STATES)
        gains = np.array([measure.complex_columns(block)[1][0][0] for block in blocks])
        phase_axis.plot(states, measure.phase_errors(np.degrees(np.angle(gains))), "o-", markersize=2, label=corner)
        gain_axis.plot(states, 20 * np.log10(abs(gains)), "o-", markersize=2, label=corner)
    phase_axis.set_ylabel("phase error (deg)")
    phase_axis.set_title("calibration, extracted core, 2.45 GHz, at the FSM's codes", fontsize=10)
    gain_axis.set_ylabel("S21 (dB)")
    gain_axis.set_xlabel("phase state")
    for axis in (phase_axis, gain_axis):
        axis.grid(True, alpha=0.3)
    phase_axis.legend(fontsize=8, ncol=4)
    figure.tight_layout()
    figure.savefig(target / "calibrated_states.png", dpi=90)


def corner_sparams_plot(spec, target):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        blocks = measure.read_wrdata(corner_folder(spec, "sparams", corner) / "sparams_max.txt", 5, blocks=64)
        frequency, (s11, s21) = measure.complex_columns(blocks[3 * 8])
        axis.plot(frequency / 1e9, 20 * np.log10(abs(s21)), color=colour, label=f"S21 {corner}")
        axis.plot(frequency / 1e9, 20 * np.log10(abs(s11)), color=colour, linestyle="--", label=f"S11 {corner}")
    axis.axhline(-10, color="grey", linestyle=":")
    axis.axhline(-6, color="grey", linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("sparams, extracted core, state 0, skew code 3, maximum gain", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target / "sparams_corners.png", dpi=90)


if __name__ == "__main__":
    if sys.argv[1] == "--corners":
        spec, target = Path(sys.argv[2]), Path(sys.argv[3])
        calibrated_plot(spec, target)
        corner_sparams_plot(spec, target)
    else:
        runs, target = Path(sys.argv[1]), Path(sys.argv[2])
        states_plot(runs, target)
        sparams_plot(runs, target)
