"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "bench/crossings.toml"
CORNERS = {
    "ss_cold_rc_low": "ss transistors, 1.62 V, -40 C, res and cap low",
    "ff_hot_low_supply": "ff transistors, 1.62 V, 85 C, res and cap nominal",
    "ff_cold_rc_high": "ff transistors, 1.98 V, -40 C, res and cap high",
}
BENCHES = ["startup", "balun_op", "frontend_ac", "vm_codes", "tail_dac_step", "vga_ac", "det_cmp"]
WORKERS = 4
FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")


def run_bench(bench):
    """Every crossing of one bench, one after the other, since a bench's runs share one folder."""
    results = []
    for corner in CORNERS:
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                              cwd=ROOT, capture_output=True, text=True, timeout=3600)
        figures, rows = "", []
        for line in done.stdout.splitlines():
            match = FIGURES.match(line)
            if match and match[1] == bench and match[2] == corner:
                figures = match[3]
            match = ROW.match(line)
            if match:
                rows.append((match[1], match[2]))
        # signoff sim exits non-zero when a row is missed, so only a run without figures has failed.
        if not figures:
            last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
            figures = f"the run failed (exit {done.returncode}): {last[0]}"
        results.append((corner, figures, rows))
    return bench, results


def main():
    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(pool.map(run_bench, BENCHES))

    lines = ["# Crossings", "",
             "These runs hold each block's shortest bench at the crossings of the specification's ranges of",
             "process, supply, temperature and passives, which CI does not run. They are made by `make crossings`",
             "(bench/crossings.py, with the corners of bench/crossings.toml) on the schematic, with the drawn",
             "vm_core extracted wherever a bench holds it (vm_codes, tail_dac_step and the level run of det_cmp),",
             "and this file is written by that script. A row that is missed here is listed in `signoff/pending`.", "",
             "| Crossing | Conditions |", "|---|---|"]
    lines += [f"| {name} | {about} |" for name, about in CORNERS.items()]
    misses = 0
    for bench in BENCHES:
        lines += ["", f"## {bench}", "", "| Crossing | Rows | Figures |", "|---|---|---|"]
        for corner, figures, rows in found[bench]:
            verdicts = "<br>".join(f"{name}: {text}" for name, text in rows) or "no row"
            misses += sum("missed" in text or "not measured" in text for _, text in rows) + figures.startswith("the run failed")
            lines.append(f"| {corner} | {verdicts} | {figures.replace('|', '/')} |")
    (ROOT / "doc/crossings.md").write_text("\n".join(lines) + "\n")
    print(f"crossings: {misses} rows missed or runs failed, written to doc/crossings.md")


if __name__ == "__main__":
    sys.exit(main())
