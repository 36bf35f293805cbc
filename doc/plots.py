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
import vga_sweep_post  # noqa: E402


def run_folder(runs, bench, corner="tt"):
    folder = runs / f"kaibeam.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"plots: {folder} is missing; run `make characterise` first")
    return folder


def save(figure, axes, path):
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def states_plot(runs, target):
    blocks = measure.read_wrdata(run_folder(runs, "chain_ac") / "chain_states.txt", 3, blocks=measure.STATES)
    gains = np.array([measure.complex_columns(block)[1][0][0] for block in blocks])
    phases = np.degrees(np.angle(gains))
    states = np.arange(measure.STATES)
    figure, (phase_axis, gain_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    phase_axis.plot(states, measure.phase_errors(phases), "o-", markersize=3)
    phase_axis.set_ylabel("phase error (deg)")
    phase_axis.set_title("chain_ac, extracted core, tt, 2.45 GHz, nominal trims", fontsize=10)
    gain_axis.plot(states, 20 * np.log10(abs(gains)), "o-", markersize=3)
    gain_axis.set_ylabel("S21 (dB)")
    gain_axis.set_xlabel("phase state")
    save(figure, (phase_axis, gain_axis), target / "chain_ac_tt.png")


def sparams_plot(runs, target):
    blocks = measure.read_wrdata(run_folder(runs, "sparams") / "sparams_skew.txt", 13, blocks=8)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for code, block in enumerate(blocks):
        frequency, (s11, s21, *_) = measure.complex_columns(block)
        axis.plot(frequency / 1e9, 20 * np.log10(abs(s21)), color="tab:blue", alpha=0.6, label="S21, skew codes 0 to 7" if code == 0 else None)
        axis.plot(frequency / 1e9, 20 * np.log10(abs(s11)), color="tab:red", alpha=0.6, label="S11" if code == 0 else None)
    axis.axhline(-10, color="tab:red", linestyle=":")
    axis.axhline(-6, color="tab:blue", linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("sparams, extracted core, tt, state 0, maximum gain", fontsize=10)
    axis.legend()
    save(figure, (axis,), target / "sparams_tt.png")


def vga_plot(runs, target):
    gains = vga_sweep_post.CONTROLS
    values = vga_sweep_post.sweeps(run_folder(runs, "vga_sweep") / "vga_sweep.txt")
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for state, row in zip(vga_sweep_post.STATES, values):
        gain_axis.plot(gains, 20 * np.log10(abs(row)), "o-", markersize=3, label=f"state {state}")
        phase_axis.plot(gains, measure.wrap_deg(np.degrees(np.angle(row / row[-1]))), "o-", markersize=3, label=f"state {state}")
    gain_axis.set_ylabel("S21 (dB)")
    gain_axis.set_title("vga_sweep, extracted core, tt, 2.45 GHz, nominal trims", fontsize=10)
    phase_axis.set_ylabel("phase from maximum gain (deg)")
    phase_axis.set_xlabel("vga_ctrl / vdd")
    gain_axis.legend(fontsize=8)
    save(figure, (gain_axis, phase_axis), target / "vga_control_tt.png")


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
    phase_axis.legend(fontsize=8, ncol=4)
    save(figure, (phase_axis, gain_axis), target / "calibrated_states.png")


def corner_sparams_plot(spec, target):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        blocks = measure.read_wrdata(corner_folder(spec, "sparams", corner) / "sparams_skew.txt", 13, blocks=8)
        frequency, (s11, s21, *_) = measure.complex_columns(blocks[3])
        axis.plot(frequency / 1e9, 20 * np.log10(abs(s21)), color=colour, label=f"S21 {corner}")
        axis.plot(frequency / 1e9, 20 * np.log10(abs(s11)), color=colour, linestyle="--", label=f"S11 {corner}")
    axis.axhline(-10, color="grey", linestyle=":")
    axis.axhline(-6, color="grey", linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("sparams, extracted core, state 0, skew code 3, maximum gain", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    save(figure, (axis,), target / "sparams_corners.png")


def printed(folder, names):
    """Figures that a command bench printed as name = value in its log."""
    found = {}
    for line in (folder / "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in names:
            found[name.strip()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"plots: {folder}/command.log lacks {', '.join(missing)}")
    return found


def calibration_passes_plot(spec, target):
    codes = ("trim_after_amplitude", "skew_after_skew", "trim_after_refinement")
    imbalances = ("iq_imbalance_before_db", "iq_imbalance_after_amplitude_db", "iq_imbalance_after_skew_db", "iq_imbalance_db")
    figure, (code_axis, imbalance_axis) = plt.subplots(2, 1, figsize=(6, 4.5))
    for index, corner in enumerate(CORNERS):
        found = printed(corner_folder(spec, "calibration", corner), codes + imbalances)
        shift = 0.08 * (index - 1.5)
        code_axis.plot(np.arange(3) + shift, [found[name] for name in codes], "o", label=corner)
        imbalance_axis.plot(range(4), [found[name] for name in imbalances], "o-", label=corner)
    code_axis.set_xticks(range(3), ["gain_trim after amplitude", "skew_trim after skew", "gain_trim after refinement"])
    code_axis.set_ylabel("code")
    code_axis.set_title("calibration, FSM on the fitted model, code after each pass", fontsize=10)
    imbalance_axis.set_xticks(range(4), ["before\n(transistors)", "after amplitude\n(model)", "after skew\n(model)",
                                         "after refinement\n(transistors)"])
    imbalance_axis.set_ylabel("I/Q imbalance (dB)")
    imbalance_axis.axhline(0.3, color="grey", linestyle=":")
    code_axis.legend(fontsize=8, ncol=4)
    save(figure, (code_axis, imbalance_axis), target / "calibration_passes.png")


if __name__ == "__main__":
    if sys.argv[1] == "--corners":
        spec, target = Path(sys.argv[2]), Path(sys.argv[3])
        calibrated_plot(spec, target)
        corner_sparams_plot(spec, target)
        calibration_passes_plot(spec, target)
    else:
        runs, target = Path(sys.argv[1]), Path(sys.argv[2])
        states_plot(runs, target)
        sparams_plot(runs, target)
        vga_plot(runs, target)
