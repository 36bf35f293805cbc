"""Calibration detection path at the corner's own chain level: 0.15 dB resolved in both orders at three levels."""

import os
import re
from pathlib import Path

import measure
import spice_run
import warm_start

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["low", "mid", "high"]
NUMBER = r"([-+0-9.eE]+)"


def values_after(log, marker):
    """The print lines that follow each marker line, one dict per marker."""
    found = []
    for chunk in re.split(rf"^{marker}.*$", log, flags=re.M)[1:]:
        found.append({name: float(value) for name, value in re.findall(rf"^(\w+) = {NUMBER}$", chunk, re.M)})
    return found


# Each large case: its name, and whether B lies above A. B above A reads (d1, d2) = (0, 1).
LARGE_CASES = (("large_up", True), ("large_down", False), ("largest_up", True), ("largest_down", False))


def large_resolved(runs, levels):
    """1 when every large difference reads correctly in both orders at the chain level and above."""
    resolved = 1
    for name, run in zip(levels, runs):
        if name == "low":
            continue
        missing = [f"d{order}_{case}" for case, _ in LARGE_CASES for order in (1, 2) if f"d{order}_{case}" not in run]
        if missing:
            raise spice_run.SimulationError(f"det_cmp at the {name} level printed no {', '.join(missing)}")
        half = run["supply"] / 2
        for case, b_above in LARGE_CASES:
            read = (run[f"d1_{case}"] > half, run[f"d2_{case}"] > half)
            right = read == (not b_above, b_above)
            print(f"{name}_{case}_resolved = {int(right)}")
            resolved *= right
        print(f"{name}_b_largest_up_v = {run['b_largest_up']:.4f}")
        print(f"{name}_b_largest_down_v = {run['b_largest_down']:.4f}")
        print(f"{name}_a_largest_down_v = {run['a_largest_down']:.4f}")
    return int(resolved)


def main(folder):
    # Chain level: VM output amplitude for -20 dBm, from an AC run of the whole chain at this corner.
    # Calibration runs with cal_busy high and the vga_ctrl pin at 0 V; the mean is over the four
    # compared states.
    vdd = float(os.environ["SIGNOFF_VDD"])
    points = [([f"alter vcal_busy dc = {vdd}", "alter vgain_select dc = 0", f"alter vstate_select dc = {state}"],
               ["ac lin 1 2.45e9 2.45e9", "let level = mag(v(xdut.vm_p) - v(xdut.vm_n))", "print level", "destroy all"])
              for state in (0, 16, 8, 24)]
    body = warm_start.chain_body(ROOT / "bench/det_cmp_level.sp")
    log = warm_start.run(folder, "det_cmp_level", body, points, warm_lines=warm_start.OUTPUT_START)
    levels = [float(value) for value in re.findall(rf"^level = {NUMBER}$", log, re.M)]
    if len(levels) != 4:
        raise spice_run.SimulationError(f"det_cmp_level printed {len(levels)} levels, expected 4")
    chain_level = sum(levels) / len(levels)

    # The transient at that level and 3 dB either side.
    body = spice_run.body_of(ROOT / "bench/det_cmp.sp")
    body = re.sub(r"^\.param chain_level=\S+", f".param chain_level={chain_level:.6g}", body, flags=re.M)
    # The large differences are a row at the corners; a mismatch sample runs the 0.15 dB steps only.
    sample = "MC_MM_SWITCH=1" in Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if sample:
        body, count = re.subn(r"^set large = 1$", "set large = 0", body, flags=re.M)
        if count != 1:
            raise spice_run.SimulationError("det_cmp.sp has no 'set large = 1' line to clear on a sample")
    log = spice_run.run(folder, "det_cmp", body)
    runs = values_after(log, "level ")
    if len(runs) != len(LEVELS):
        raise spice_run.SimulationError(f"det_cmp printed {len(runs)} levels, expected {len(LEVELS)}")

    print(f"chain_level_mv = {1000 * chain_level:.3f}")
    resolved = 1
    held, ratios, transfers, gains = [], [], [], []
    for name, run in zip(LEVELS, runs):
        half = run["supply"] / 2
        decisions = [run[key] > half for key in ("d1_first", "d2_first", "d1_second", "d2_second")]
        right = decisions == [True, False, False, True]
        resolved *= right
        # Held differences A - B on each cap pair, and as the preamplifier sees them before each edge.
        held_first = 1000 * (run["a1_first"] - run["b1_first"])
        held_second = 1000 * (run["a1_second"] - run["b1_second"])
        seen = {"first_order1": 1000 * run["pre1_first"], "first_order2": -1000 * run["pre2_first"],
                "second_order1": 1000 * run["pre1_second"], "second_order2": -1000 * run["pre2_second"]}
        ratio_first = seen["first_order2"] / seen["first_order1"]
        ratio_second = seen["second_order2"] / seen["second_order1"]
        held += [abs(held_first), abs(held_second)]
        ratios += [ratio_first, ratio_second]
        transfers += [seen["first_order1"] / held_first, seen["second_order1"] / held_second]
        gains.append(1000 * run["out1_first"] / seen["first_order1"])
        print(f"{name}_resolved = {int(right)}")
        print(f"{name}_vin_peak_mv = {1000 * run['vin_pp']:.2f}")
        print(f"{name}_held_up_mv = {held_first:.3f}")
        print(f"{name}_held_down_mv = {held_second:.3f}")
        for key, value in seen.items():
            print(f"{name}_{key}_mv = {value:.3f}")
        print(f"{name}_order_ratio_up = {ratio_first:.4f}")
        print(f"{name}_order_ratio_down = {ratio_second:.4f}")
        print(f"{name}_vdet_v = {run['vdet_a']:.4f}")
        print(f"{name}_gain_vds_v = {run['vdet_a'] - run['gain_source']:.4f}")
        print(f"{name}_preamp_tail_vds_v = {run['tail_first']:.4f}")
        print(f"{name}_preamp_gain = {gains[-1]:.3f}")

    print(f"resolved = {resolved}")
    if not sample:
        print(f"large_resolved = {large_resolved(runs, LEVELS)}")
    print(f"held_min_mv = {min(held):.3f}")
    print(f"order_ratio_min = {min(ratios):.4f}")
    print(f"order_ratio_max = {max(ratios):.4f}")
    print(f"order_ratio_error = {max(abs(ratio - 1) for ratio in ratios):.4f}")
    print(f"hold_transfer_min = {min(transfers):.4f}")
    print(f"preamp_gain_min = {min(gains):.3f}")
    print(f"preamp_gain_max = {max(gains):.3f}")
    print(f"i_det_ma = {1000 * runs[1]['i_det']:.4f}")
    print(f"i_preamp_ma = {1000 * runs[1]['i_pre']:.4f}")


if __name__ == "__main__":
    measure.run_script("det_cmp", main, (spice_run.SimulationError,))
