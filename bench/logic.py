"""Logic bench: the calibration FSM on the real-number model, and the reset test, in Icarus."""

import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/kaibeam_decoder.sv", "rtl/kaibeam_cal_fsm.sv", "rtl/kaibeam_ctrl.sv"]
MODEL = "model/kaibeam_model.sv"

# The ss_hot skew step with its balance swept over one code in tenths, mid-range so that a
# comparator offset of two codes keeps both skew searches off the rails.
SWEEP_PRESET = "ss_hot"
SWEEP_BALANCES = [3.0 + tenth / 10 for tenth in range(11)]
SWEEP_OFFSET_CODES = (-2.0, 0.0, 2.0)


class BenchError(Exception):
    """Raised when a compile or a run fails."""


def figures(text, names):
    """The value of each named "name = value" line; each must appear exactly once as a number."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        name = words[0].strip()
        if name not in names:
            continue
        if name in found:
            raise measure.MeasureError(f"{name} printed twice")
        try:
            found[name] = float(words[1])
        except ValueError:
            raise measure.MeasureError(f"unreadable value in '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"missing {', '.join(missing)}")
    return found


def run(command, folder, log):
    """Runs one tool in the folder, keeps its output in the log file, and fails on a non-zero exit."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    if "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise BenchError(f"{command[0]} stopped on a fatal error, see {log}")
    return result.stdout


def write_cases(folder):
    """The case list of logic_tb: every committed model set, then the residual sweep."""
    lines = []
    for path in sorted((ROOT / "tests/cases").glob("model_*.txt")):
        kind = "fail" if path.name.startswith("model_fail_") else "normal"
        lines.append(f"{kind} {path}")
    for offset in SWEEP_OFFSET_CODES:
        for balance in SWEEP_BALANCES:
            name = folder / f"sweep_{balance:.1f}_{offset:+.0f}.txt"
            arguments = ["--preset", SWEEP_PRESET, "--skew-balance", f"{balance:.1f}",
                         "--comparator-offset-codes", f"{offset:.1f}", str(name)]
            run([sys.executable, str(ROOT / "model/synthetic_params.py"), *arguments], folder, "synthetic.log")
            lines.append(f"sweep {name}")
    (folder / "cases.txt").write_text("\n".join(lines) + "\n")
    return lines


def main(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / name) for name in RTL]
    cases = write_cases(folder)
    first = cases[0].split()[1]

    # CALIBRATION ON THE MODEL
    run(["iverilog", "-g2012", "-Wall", "-o", "logic_tb.vvp", *sources, str(ROOT / MODEL),
         str(ROOT / "tb/logic_tb.sv")], folder, "logic_compile.log")
    output = run(["vvp", "-n", "logic_tb.vvp", f"+params={first}", "+cases=cases.txt"], folder, "logic_tb.log")
    logic = figures(output, ["failures", "normal_cases", "fail_cases", "sweep_runs", "sweep_refine_fails",
                             "skew_residual_max_codes", "skew_residual_rms_codes",
                             "skew_residual_max_deg", "skew_residual_rms_deg"])

    # RESET TEST
    run(["iverilog", "-g2012", "-Wall", "-o", "reset_tb.vvp", *sources, str(ROOT / "tb/reset_tb.sv")],
        folder, "reset_compile.log")
    output = run(["vvp", "-n", "reset_tb.vvp"], folder, "reset_tb.log")
    reset = figures(output, ["reset_unknown_outputs", "early_strobes"])

    for name, value in logic.items():
        print(f"{name} = {value:g}")
    for name, value in reset.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    measure.run_script("logic", main, (BenchError, OSError))
