"""Writes doc/cal_loop.md from the run folders of `make cal-loop`.

A case with no run folder is recorded as not run, and one whose runs printed no figures as failed;
either makes the script exit non-zero after the file is written.
"""

import re
import subprocess
import sys
from pathlib import Path

# case folder, what it runs, and what it must end in
CASES = [
    ("tt", "tt", "done"),
    ("ss_hot", "ss_hot", "done"),
    ("ss_cold", "ss_cold", "done"),
    ("ff_cold", "ff_cold", "done"),
    ("mismatch", "tt, 5 fixed-seed mismatch samples", "done"),
    ("tone_up_ff_cold", "ff_cold, tone 3 dB above the chain's level", "done"),
    ("offset_tt", "tt, order-1 comparator offset moved by 2.4 mV (3 sigma)", "done"),
    ("no_tone_tt", "tt, no tone", "fail"),
]
NEEDED = ("gain_trim", "skew_trim", "model_gain_trim", "model_skew_trim", "code_distance", "cal_done",
          "cal_fail", "cal_cycles", "trim_after_amplitude", "skew_after_skew", "trim_after_refinement",
          "last_held_mv", "fit_cpu_s", "loop_cpu_s")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$")


class RecordError(Exception):
    pass


def figures_of(log_path):
    """The figures that one cal_loop run printed, by name."""
    found = {}
    for line in Path(log_path).read_text().splitlines():
        if match := FIGURE.match(line.strip()):
            found[match[1]] = float(match[2])
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise RecordError(f"{log_path} lacks {', '.join(missing)}")
    return found


def runs_of(case_folder):
    """Each run of a case folder as (where, figures), where being the run's folder under spec/cal_loop."""
    logs = sorted(Path(case_folder).glob("spec/cal_loop/*/command.log"))
    if not logs:
        raise RecordError(f"{case_folder} holds no cal_loop run")
    return [(log.parent.name, figures_of(log)) for log in logs]


def verdict(figures, expected):
    if expected == "fail":
        return "met" if figures["cal_fail"] == 1 else "missed"
    ended = figures["cal_done"] == 1 and figures["cal_fail"] == 0
    return "met" if ended and figures["code_distance"] <= 1 else "missed"


def code(value):
    return "-" if value < 0 else f"{value:.0f}"


def revision(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"{commit} with uncommitted changes" if dirty else commit


def document(rows, problems, source, revision_name):
    lines = [
        "# Calibration loop on the transistor detection path",
        "",
        "`cal_loop` closes the calibration loop on the transistors. The ctrl RTL runs in Icarus through",
        "d_cosim with its start-up wait cut to 8 cycles. The VGA input is the VM output that the fitted",
        "model gives for the FSM's state, gain_trim and skew_trim, made by two 2.45 GHz sources in",
        "quadrature behind the VM's output impedance whose amplitudes are 16-bit words from ctrl's",
        "co-simulation. The VGA, out_buffer, env_det, sample_swap, cmp_preamp and strongarm are",
        "schematic transistors with the bias generator, so the detector, the hold capacitors, the",
        "preamplifier and the latch decide every comparison. Each run fits its own model from AC",
        "points of the whole chain, as the calibration bench does, and runs the model-only FSM on that",
        "model beside the loop.",
        "",
        "The loop must end in cal_done with both trims within one code of the model-only FSM's, at every",
        "corner, on the mismatch samples, with the tone 3 dB above the chain's level and with the order-1",
        "offset moved by 3 sigma. Without a tone it must end in cal_fail. CI runs the tt case only",
        "(row cal_loop_codes).",
        "",
        "## Results",
        "",
        f"Written by doc/cal_loop_record.py from the runs in `{source}` (make cal-loop, revision",
        f"{revision_name}). Codes are gain_trim/skew_trim. The held difference is A - B on the first",
        "capacitor pair just before the last order-1 comparison.",
        "",
        "| Case | Run | Loop codes | Model codes | Distance | Ends in | Cycles | Passes (trim, skew, trim) | Last held (mV) | CPU fit, loop (s) | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += rows
    lines.append("")
    if problems:
        lines += ["## Runs missing or unreadable", ""]
        lines += [f"- {problem}" for problem in problems]
        lines.append("")
    return "\n".join(lines)


def main(source, target):
    source = Path(source)
    rows, problems = [], []
    for folder, label, expected in CASES:
        if not (source / folder).is_dir():
            problems.append(f"{label}: not run")
            rows.append(f"| {label} | not run | | | | | | | | | not run |")
            continue
        try:
            runs = runs_of(source / folder)
        except (RecordError, OSError) as error:
            problems.append(f"{label}: {error}")
            rows.append(f"| {label} | failed | | | | | | | | | failed |")
            continue
        for where, figures in runs:
            ended = "cal_done" if figures["cal_done"] == 1 else "cal_fail" if figures["cal_fail"] == 1 else "neither"
            passes = "/".join(code(figures[name]) for name in ("trim_after_amplitude", "skew_after_skew",
                                                                 "trim_after_refinement"))
            rows.append(
                f"| {label} | {folder}/{where} | {figures['gain_trim']:.0f}/{figures['skew_trim']:.0f} "
                f"| {figures['model_gain_trim']:.0f}/{figures['model_skew_trim']:.0f} | {figures['code_distance']:.0f} "
                f"| {ended} | {figures['cal_cycles']:.0f} | {passes} | {figures['last_held_mv']:.2f} "
                f"| {figures['fit_cpu_s']:.0f}, {figures['loop_cpu_s']:.0f} | {verdict(figures, expected)} |")
    root = Path(__file__).resolve().parents[1]
    Path(target).write_text(document(rows, problems, source, revision(root)))
    for problem in problems:
        print(f"cal_loop_record: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: cal_loop_record.py RUN_FOLDER TARGET.md")
    sys.exit(main(sys.argv[1], sys.argv[2]))
