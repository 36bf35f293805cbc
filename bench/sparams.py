"""S-parameters over the band at both ends of the gain range, judged by bench/sparams_post.py.

Every point costs an operating point of the whole chain, so each sweep takes only the points that its
figures need. S11 does not depend on the state (within 0.02 dB at tt), so it is swept over the skew
codes in state 0 alone. The skew code turns the quadrature one way over its range, so the S21 of the
other states is worst at one end of the range, and they are taken at both ends and at the nominal code.
"""

import os
from pathlib import Path

import measure
import spice_run
import sparams_post
import warm_start

ROOT = Path(__file__).resolve().parents[1]
BAND = "ac lin 21 2.3e9 2.5e9"
PORTS = ["let s11 = v(rfin) - 1", "let s21 = v(rfout)"]
STAGES = ["let hybrid = v(xdut.port_i)", "let balun = v(xdut.bal_ip) - v(xdut.bal_in)",
          "let vm = v(xdut.vm_p) - v(xdut.vm_n)", "let vga = v(xdut.vga_p) - v(xdut.vga_n)"]


def point(state, skew, gain, analysis):
    settings = [f"alter vskew_select dc = {skew}", f"alter vstate_select dc = {state}", f"alter vgain_select dc = {gain}"]
    return settings, [BAND] + analysis + ["destroy all"]


def main(folder):
    for name in ("sparams_skew.txt", "sparams_states.txt", "sparams_min.txt", "sparams_one.txt"):
        (folder / name).unlink(missing_ok=True)
    body = warm_start.chain_body(ROOT / "bench/chain_sweep.sp")
    control = ["set appendwrite", "set wr_singlescale", "set wr_vecnames"]

    # With SPARAMS_ONE_POINT set, only state 0 at the nominal skew code and maximum gain, for a core
    # extracted with wire resistance, where a point takes minutes
    if os.environ.get("SPARAMS_ONE_POINT"):
        points = [point(0, sparams_post.NOMINAL_SKEW, 1, PORTS + STAGES + ["wrdata sparams_one.txt s11 s21 hybrid balun vm vga"])]
        warm_start.run(folder, "sparams", body, points, control=control, warm_lines=warm_start.OUTPUT_START)
        sparams_post.one_point(folder)
        return

    # maximum gain, state 0, every skew code, with the stage probes
    points = [point(0, skew, 1, PORTS + STAGES + ["wrdata sparams_skew.txt s11 s21 hybrid balun vm vga"])
              for skew in range(sparams_post.SKEW_CODES)]
    # maximum gain, the other states at both ends of the skew range and at the nominal code
    points += [point(state, skew, 1, PORTS + ["wrdata sparams_states.txt s11 s21"])
               for skew in sparams_post.STATE_SKEWS for state in sparams_post.STATES[1:]]
    # minimum gain, nominal skew code
    points += [point(state, sparams_post.NOMINAL_SKEW, 0, PORTS + ["wrdata sparams_min.txt s11 s21"])
               for state in sparams_post.STATES]
    warm_start.run(folder, "sparams", body, points, control=control, warm_lines=warm_start.OUTPUT_START)
    sparams_post.main(folder)


if __name__ == "__main__":
    measure.run_script("sparams", main, (spice_run.SimulationError,))
