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
    ("mismatch", "tt, fixed-seed mismatch sample", "done"),
    ("tone_up_ff_cold", "ff_cold, tone 3 dB above the chain's level", "done"),
    ("offset_tt", "tt, order-1 comparator offset moved by 2.4 mV (3 sigma)", "done"),
    ("no_tone_tt", "tt, no tone", "fail"),
]
NEEDED = ("gain_trim", "skew_trim", "model_gain_trim", "model_skew_trim", "code_distance", "cal_done",
          "cal_fail", "cal_cycles", "trim_after_amplitude", "skew_after_skew", "trim_after_refinement",
          "last_held_mv", "fit_cpu_s", "loop_cpu_s")
CYCLE_LIMIT = 128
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
    if len(missing) == len(NEEDED):
        raise RecordError(f"{log_path} holds no figures")
    if missing:
        raise RecordError(f"{log_path} lacks {', '.join(missing)}")
    return found


def runs_of(case_folder, samples_only=False):
    """The command logs of a case folder's runs, by the run's folder name under spec/cal_loop.

    A mismatch run of the command also makes a plain tt run for the row without samples, which
    samples_only leaves out.
    """
    logs = sorted(Path(case_folder).glob("spec/cal_loop/*/command.log"))
    if samples_only:
        logs = [log for log in logs if "_sample_" in log.parent.name]
    if not logs:
        raise RecordError(f"{case_folder} holds no cal_loop run" + " of a mismatch sample" * samples_only)
    return [(log.parent.name, log) for log in logs]


def verdict(figures, expected):
    if expected == "fail":
        return "met" if figures["cal_fail"] == 1 else "missed"
    ended = figures["cal_done"] == 1 and figures["cal_fail"] == 0
    return "met" if ended and figures["code_distance"] <= 1 and figures["cal_cycles"] <= CYCLE_LIMIT else "missed"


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


def problem_list(problems):
    """The closing section that names every run that was missing or could not be read."""
    if not problems:
        return []
    return ["## Runs missing or unreadable", "", *[f"- {problem}" for problem in problems], ""]


def document(rows, misses, problems, revision_name):
    lines = [
        "# Calibration loop on the transistor detection path",
        "",
        "The `cal_loop` bench closes the start-up calibration on transistors. The ctrl RTL runs in Icarus",
        "through d_cosim, with its start-up wait cut to 8 cycles by the START_WAIT parameter, because the",
        "bench starts from a bias that is already up. The VGA input is the VM output that the fitted model",
        "gives for the state, gain_trim and skew_trim that ctrl presents. Two 2.45 GHz sources in quadrature",
        "make it behind the VM's output impedance, and their amplitudes are 16-bit words that the",
        "co-simulation passes through one DAC bridge a bit. The bias, VGA, out_buffer, env_det, sample_swap,",
        "cmp_preamp and strongarm are schematic transistors, so the detector's range and settling, the hold",
        "capacitors, the preamplifier and the latch decide every comparison.",
        "",
        "Each run fits its own model in the same way as the calibration bench, from AC runs of the whole chain",
        "and short transients of the detection path (its transfer and both comparator offsets) at its corner",
        "and sample, and runs the model-only FSM on that model beside the loop. These are the codes that",
        "CI's calibration rows are judged at. We judge a run as follows:",
        "",
        f"- it ends in cal_done within {CYCLE_LIMIT} cycles of the 50 MHz reference, counted from the first hold,",
        "- both trims are within one code of the model-only FSM's,",
        "- with no tone it ends in cal_fail instead.",
        "",
        "CI runs the tt case alone (row cal_loop_codes). `make cal-loop` runs every corner, the mismatch",
        "samples and the cases below, outside CI, and writes this file with doc/cal_loop_record.py.",
        "",
        "| Case | Setting |",
        "|---|---|",
        "| tone up | the tone 3 dB above the chain's level at ff_cold (CAL_LOOP_TONE_DB=3) |",
        "| no tone | both sources at zero at tt (CAL_LOOP_TONE_DB=off) |",
        "| offset | 2.4 mV (3 sigma of cmp_offset's samples) in series with the preamplifier's order-1 input at tt (CAL_LOOP_OFFSET_MV=2.4) |",
        "",
        "## Results",
        "",
        f"These are schematic figures from `make cal-loop` at revision {revision_name}. Codes are",
        "gain_trim/skew_trim, and the passes column gives the trim after the amplitude pass, the skew after",
        "the skew pass and the trim after refinement. The held difference is A - B on the first capacitor",
        "pair just before the last order-1 comparison. CPU is in seconds, for the model fit and for the loop.",
        "",
        "| Case | Run | Loop codes | Model codes | Distance | Ends in | Cycles | Passes | Last held (mV) | CPU fit, loop (s) | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += rows
    lines.append("")
    if misses:
        lines += ["## Misses", "", "These cases stay in the record as misses:", ""]
        lines += [f"- {miss}" for miss in misses]
        lines.append("")
    lines += problem_list(problems)
    return "\n".join(lines)


def main(source, target):
    source = Path(source)
    rows, misses, problems = [], [], []
    for folder, label, expected in CASES:
        if not (source / folder).is_dir():
            problems.append(f"{label}: not run")
            rows.append(f"| {label} | not run | | | | | | | | | not run |")
            continue
        try:
            runs = runs_of(source / folder, samples_only=folder == "mismatch")
        except (RecordError, OSError) as error:
            problems.append(f"{label}: {error}")
            rows.append(f"| {label} | failed | | | | | | | | | failed |")
            continue
        for where, log in runs:
            try:
                figures = figures_of(log)
            except (RecordError, OSError) as error:
                problems.append(f"{label} ({folder}/{where}): {error}")
                rows.append(f"| {label} | {folder}/{where} | | | | | | | | | failed |")
                continue
            ended = "cal_done" if figures["cal_done"] == 1 else "cal_fail" if figures["cal_fail"] == 1 else "neither"
            passes = "/".join(code(figures[name]) for name in ("trim_after_amplitude", "skew_after_skew",
                                                                 "trim_after_refinement"))
            judged = verdict(figures, expected)
            loop_codes = f"{figures['gain_trim']:.0f}/{figures['skew_trim']:.0f}"
            model_codes = f"{figures['model_gain_trim']:.0f}/{figures['model_skew_trim']:.0f}"
            rows.append(
                f"| {label} | {folder}/{where} | {loop_codes} | {model_codes} | {figures['code_distance']:.0f} "
                f"| {ended} | {figures['cal_cycles']:.0f} | {passes} | {figures['last_held_mv']:.2f} "
                f"| {figures['fit_cpu_s']:.0f}, {figures['loop_cpu_s']:.0f} | {judged} |")
            if judged != "met":
                misses.append(f"{label} ({folder}/{where}) ended in {ended} after {figures['cal_cycles']:.0f} cycles "
                              f"with codes {loop_codes} against the model's {model_codes}, expected "
                              f"{'cal_fail' if expected == 'fail' else 'cal_done within one code'}.")
    root = Path(__file__).resolve().parents[1]
    Path(target).write_text(document(rows, misses, problems, revision(root)))
    for problem in problems:
        print(f"cal_loop_record: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: cal_loop_record.py RUN_FOLDER TARGET.md")
    sys.exit(main(sys.argv[1], sys.argv[2]))
