import re
import sys
import tomllib
from pathlib import Path

from cal_loop_record import code, problem_list, revision

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold")
CHANNELS = ("2300", "2400", "2450", "2500")
CENTRE = "2450"
TRIM_CODES, SKEW_CODES = 32, 8
FSM = ("cal_done", "cal_fail", "gain_trim", "skew_trim", "trim_after_amplitude", "skew_after_skew",
       "trim_after_refinement", "skew_balance_code", "skew_margin_codes", "model_skew_balance_code", "trim_margin_codes")
STATES = ("rms_phase_error_deg", "rms_gain_error_db", "iq_imbalance_db")
COST = ("fit_cpu_s", "states_cpu_s", "states_runs")
# limit rows of the specification that the three figures are held against at 2.45 GHz
LIMIT_ROWS = {"rms_phase_error_deg": "rms_phase_error", "rms_gain_error_db": "rms_gain_error",
              "iq_imbalance_db": "iq_imbalance"}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$")


class RecordError(Exception):
    pass


def limits_of(path):
    """The specification's maxima of the three figures, by figure name."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    found = {}
    for figure, name in LIMIT_ROWS.items():
        if name not in rows or "max" not in rows[name]:
            raise RecordError(f"{path} has no maximum for {name}")
        found[figure] = float(rows[name]["max"])
    return found


def figures_of(log_path):
    """The figures of one channels run, by name; a run without the fixed figures of every channel fails."""
    found = {}
    for line in Path(log_path).read_text().splitlines():
        if match := FIGURE.match(line.strip()):
            found[match[1]] = float(match[2])
    if not found:
        raise RecordError(f"{log_path} holds no figures")
    missing = [f"channel_{channel}_{name}" for channel in CHANNELS for name in FSM
               if f"channel_{channel}_{name}" not in found]
    missing += [name for name in COST if name not in found]
    if missing:
        raise RecordError(f"{log_path} lacks {', '.join(missing[:4])}" + " and more" * (len(missing) > 4))
    for channel in CHANNELS:
        if ended(found, f"channel_{channel}") == "cal_done":
            needed = [f"channel_{channel}_{name}" for name in STATES]
            if found.get(f"channel_{CENTRE}_cal_done") == 1:
                needed += [f"centre_codes_{channel}_{name}" for name in STATES]
            lacking = [name for name in needed if name not in found]
            if lacking:
                raise RecordError(f"{log_path} lacks {', '.join(lacking)}")
    return found


def log_of(source, corner):
    log = Path(source) / corner / "spec" / "channels" / corner / "command.log"
    if not log.is_file():
        raise RecordError(f"{log} does not exist")
    return log


def ended(figures, prefix):
    done, fail = figures[f"{prefix}_cal_done"], figures[f"{prefix}_cal_fail"]
    if done == 1 and fail == 0:
        return "cal_done"
    return "cal_fail" if fail == 1 else "neither"


def within(figures, prefix, limits):
    return "yes" if all(figures[f"{prefix}_{name}"] <= limit for name, limit in limits.items()) else "no"


def reach_problems(figures, channel):
    """How a trim range falls short at one channel, as phrases; none when it reaches with a code to spare."""
    prefix = f"channel_{channel}"
    problems = []
    if ended(figures, prefix) != "cal_done":
        problems.append(f"ended in {ended(figures, prefix)} {failed_pass(figures, prefix)}")
    trim, skew = figures[f"{prefix}_gain_trim"], figures[f"{prefix}_skew_trim"]
    if trim in (0, TRIM_CODES - 1):
        problems.append(f"gain_trim railed at {trim:.0f}")
    if skew in (0, SKEW_CODES - 1):
        problems.append(f"skew_trim railed at {skew:.0f}")
    if figures[f"{prefix}_skew_margin_codes"] < 1:
        problems.append(f"skew margin of {figures[prefix + '_skew_margin_codes']:.2f} codes "
                        f"(balance at {figures[prefix + '_skew_balance_code']:.2f})")
    return problems


def failed_pass(figures, prefix):
    if figures[f"{prefix}_trim_after_amplitude"] < 0:
        return "before the skew pass"
    if figures[f"{prefix}_skew_after_skew"] < 0:
        return (f"in the skew pass (the model balances at skew code {figures[prefix + '_model_skew_balance_code']:.2f} "
                f"at trim {figures[prefix + '_trim_after_amplitude']:.0f})")
    return "in the refinement pass"


def ghz(channel):
    return f"{int(channel) / 1000:.2f}"


def channel_row(corner, channel, figures, limits):
    prefix = f"channel_{channel}"
    codes = f"{figures[prefix + '_gain_trim']:.0f}/{figures[prefix + '_skew_trim']:.0f}"
    passes = "/".join(code(figures[f"{prefix}_{name}"]) for name in
                      ("trim_after_amplitude", "skew_after_skew", "trim_after_refinement"))
    margins = (f"{figures[prefix + '_skew_balance_code']:.2f} | {figures[prefix + '_model_skew_balance_code']:.2f} "
               f"| {figures[prefix + '_skew_margin_codes']:.2f} | {figures[prefix + '_trim_margin_codes']:.0f}")
    if ended(figures, prefix) != "cal_done":
        return f"| {corner} | {ghz(channel)} | - | {passes} | {ended(figures, prefix)} | | | | {margins} | no |"
    states = " | ".join(f"{figures[f'{prefix}_{name}']:.3f}" for name in STATES)
    return (f"| {corner} | {ghz(channel)} | {codes} | {passes} | cal_done | {states} | {margins} "
            f"| {within(figures, prefix, limits)} |")


def centre_row(corner, channel, figures, limits):
    prefix = f"centre_codes_{channel}"
    codes = f"{figures[f'channel_{CENTRE}_gain_trim']:.0f}/{figures[f'channel_{CENTRE}_skew_trim']:.0f}"
    states = " | ".join(f"{figures[f'{prefix}_{name}']:.3f}" for name in STATES)
    return (f"| {corner} | {ghz(channel)} | {codes} | {states} | {figures[f'channel_{channel}_skew_margin_codes']:.2f} "
            f"| {within(figures, prefix, limits)} |")


def spread_text(balances):
    """Why the skew bank is or is not recentred, from the transistors' balance by corner and channel."""
    found = [(value, f"{corner} at {ghz(channel)} GHz") for corner, channels in balances.items()
             for channel, value in channels.items()]
    (low, low_at), (high, high_at) = min(found), max(found)
    span = high - low
    usable = SKEW_CODES - 3
    drifts = [f"{channels[CHANNELS[0]] - channels[CHANNELS[-1]]:.2f} codes at {corner}"
              for corner, channels in balances.items()]
    lines = [f"From {ghz(CHANNELS[0])} to {ghz(CHANNELS[-1])} GHz the balance falls by {', '.join(drifts)}.",
             f"On the transistors it runs from {low:.2f} ({low_at}) to {high:.2f} ({high_at}), a spread of",
             f"{span:.2f} codes. A spare code at both ends leaves balances from 1 to {SKEW_CODES - 2}, which is {usable} codes,"]
    if span <= usable:
        return lines + ["and a recentred bank would reach every channel recorded."]
    return lines + [
        "and no recentring of the bank can reach every channel at every corner. The step would have to",
        f"grow about {span / usable:.2f} times, and the residual skew, which the architecture plan",
        "(Calibration) books at one full step, would grow with it at 2.45 GHz too. Because the",
        "specification fixes the skew trim at 3 bits, we leave the bank as it is, and these channels stay",
        "beyond its reach."]


def cost_row(corner, figures):
    return f"| {corner} | {figures['fit_cpu_s']:.0f} | {figures['states_cpu_s']:.0f} | {figures['states_runs']:.0f} |"


def document(channel_rows, centre_rows, cost_rows, shortfalls, spread, problems, limits, revision_name):
    lines = [
        "# Calibration at the channel",
        "",
        "The start-up calibration does not depend on the tone's frequency. A receiver that calibrates with",
        "the tone at its own channel therefore gets codes for that channel, while the specification judges",
        "2.45 GHz only. `make channels` runs the `channels` bench, which has its own configuration and stays out of",
        "CI, at tt, ss_hot and ff_cold, and doc/channels_record.py writes this file from those runs.",
        "",
        "Each run simulates the calibration bench's fit points once, each with one operating point and an",
        "AC sweep from 2.3 to 2.5 GHz in 50 MHz steps. A model is fitted at 2.3, 2.4, 2.45 and 2.5 GHz from",
        "those points, with the detector's transfer taken with its tone at the same channel. Both comparator",
        "offsets are taken once a run, because the comparator fixture carries no tone. The FSM runs in Icarus on",
        "each channel's model, and the 64 states are simulated on the transistors at each channel's codes",
        "at all four frequencies. Channels that end on the same codes share one run. The chain is the",
        "extracted vm_core with the other blocks on their schematics, as in the calibration bench.",
        "",
        "A single channel can also be calibrated by the calibration bench itself, with CAL_CHANNEL_GHZ set",
        "to the channel in GHz (2.3 to 2.5). Unset, it runs at 2.45 GHz exactly as CI runs it.",
        "",
        "## Results",
        "",
        f"These figures come from `make channels` at revision {revision_name} (run folders",
        "build/channels/CORNER). Codes are gain_trim/skew_trim, and the passes column gives the trim after",
        "the amplitude pass, the skew after the skew pass and the trim after refinement (- where the pass",
        "did not end). The skew balance is the skew code at which states 8 and 24 read equal on the",
        "transistors at nominal trim, and the model's is the same on that channel's model at the trim that",
        "the skew pass runs at. The skew margin is the calibration bench's skew_margin_codes, the distance of",
        "the transistors' balance to the nearer end of the range, and the trim margin is that of gain_trim.",
        "Note that the skew search counts a trip at code 1 as a rail, because it cannot tell it from a trip",
        "at code 0. It ends in cal_fail wherever the model's balance is one code or less.",
        "",
        "The last column holds the figures against the specification's 2.45 GHz limits",
        f"({limits['rms_phase_error_deg']:g} degrees RMS phase error, {limits['rms_gain_error_db']:g} dB RMS gain "
        f"error and {limits['iq_imbalance_db']:g} dB I/Q imbalance).",
        "",
        "### Calibrated at the channel",
        "",
        "| Corner | Channel (GHz) | Codes | Passes | Ends in | RMS phase error (deg) | RMS gain error (dB) "
        "| I/Q imbalance (dB) | Skew balance (code) | Model skew balance (code) | Skew margin (codes) "
        "| Trim margin (codes) | Within limits |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        *channel_rows,
        "",
        "### Calibrated once at 2.45 GHz",
        "",
        "Here the 64 states are taken at the codes of the 2.45 GHz calibration and simulated at each",
        "frequency. The skew margin is that of the frequency, where a calibration there would balance.",
        "",
        "| Corner | Frequency (GHz) | Codes | RMS phase error (deg) | RMS gain error (dB) | I/Q imbalance (dB) "
        "| Skew margin (codes) | Within limits |",
        "|---|---|---|---|---|---|---|---|",
        *centre_rows,
        "",
        "### Cost",
        "",
        "CPU is in seconds, for the fit points, the detector runs and the four calibrations together, and for",
        "the runs of the 64 states, one for each distinct set of codes.",
        "",
        "| Corner | CPU of fit and calibrations (s) | CPU of state runs (s) | State runs |",
        "|---|---|---|---|",
        *cost_rows,
        "",
        "## Reach of the trim ranges",
        "",
    ]
    if shortfalls:
        lines += ["The trim ranges fall short at these channels:", ""]
        lines += [f"- {shortfall}" for shortfall in shortfalls]
        lines += [""] + spread
    else:
        lines += ["Every channel at every corner recorded ended in cal_done with neither trim on a rail and",
                  "at least one skew code to spare."]
    lines.append("")
    lines += problem_list(problems)
    return "\n".join(lines)


def main(source, target):
    limits = limits_of(ROOT / "signoff/kaibeam.limits.toml")
    channel_rows, centre_rows, cost_rows, shortfalls, problems = [], [], [], [], []
    balances = {}
    for corner in CORNERS:
        try:
            figures = figures_of(log_of(source, corner))
        except (RecordError, OSError) as error:
            problems.append(f"{corner}: {error}")
            channel_rows.append(f"| {corner} | | | | failed | | | | | | | | |")
            centre_rows.append(f"| {corner} | | | | | | | failed |")
            cost_rows.append(f"| {corner} | | | failed |")
            continue
        cost_rows.append(cost_row(corner, figures))
        for channel in CHANNELS:
            channel_rows.append(channel_row(corner, channel, figures, limits))
            balances.setdefault(corner, {})[channel] = figures[f"channel_{channel}_skew_balance_code"]
            if found := reach_problems(figures, channel):
                shortfalls.append(f"{corner} at {ghz(channel)} GHz: {', '.join(found)}.")
        for channel in CHANNELS:
            if ended(figures, f"channel_{CENTRE}") == "cal_done":
                centre_rows.append(centre_row(corner, channel, figures, limits))
            else:
                centre_rows.append(f"| {corner} | {ghz(channel)} | | | | | | no calibration at 2.45 GHz |")
    spread = spread_text(balances) if balances else []
    text = document(channel_rows, centre_rows, cost_rows, shortfalls, spread, problems, limits, revision(ROOT))
    Path(target).write_text(text)
    print(text[text.index("### Calibrated at the channel"):text.index("### Cost")].rstrip())
    for problem in problems:
        print(f"channels_record: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: channels_record.py RUN_FOLDER TARGET.md")
    sys.exit(main(sys.argv[1], sys.argv[2]))
