"""Two-port Touchstone files of the chain, one a phase state, for a user's system simulation."""

import os
import re
from pathlib import Path

import numpy as np
import skrf

import measure
import spice_run
import warm_start

ROOT = Path(__file__).resolve().parents[1]
SWEEP = "ac lin 81 2.0e9 2.8e9"
NOMINAL_TRIM, NOMINAL_SKEW = 16, 3
OUTPUT = ROOT / "build/touchstone"

# The output load becomes a 50 ohm port with its own source, so one deck drives either port.
LOAD = re.compile(r"^rload rfout 0 50$", re.M)
PORT_2 = "rload rfout port_2 50\nvport_2 port_2 0 dc 0 ac 0"


def codes():
    """The trims and gain of the files, from TOUCHSTONE_TRIM, _SKEW and _GAIN or the nominal ones."""
    trim = int(os.environ.get("TOUCHSTONE_TRIM", NOMINAL_TRIM))
    skew = int(os.environ.get("TOUCHSTONE_SKEW", NOMINAL_SKEW))
    gain = float(os.environ.get("TOUCHSTONE_GAIN", 1))
    if not (0 <= trim < 32 and 0 <= skew < 8 and 0 <= gain <= 1):
        raise measure.MeasureError(f"trim {trim}, skew {skew} or gain {gain} is out of range")
    return trim, skew, gain


def deck_body():
    dut = (ROOT / "bench/chain_dut.spice").read_text()
    dut, count = LOAD.subn(PORT_2, dut)
    if count != 1:
        raise spice_run.SimulationError("bench/chain_dut.spice has no 'rload rfout 0 50' line to make port 2")
    body = warm_start.chain_body(ROOT / "bench/chain_sweep.sp")
    include = f".include {ROOT / 'bench/chain_dut.spice'}"
    if include not in body:
        raise spice_run.SimulationError(f"the chain deck has no '{include}' line")
    return body.replace(include, dut)


def two_port(forward, reverse):
    """S-parameters from the port voltages with 1 V incident at port 1, then at port 2 (ac 2 behind 50 ohm)."""
    s = np.empty((forward.shape[0], 2, 2), dtype=complex)
    s[:, 0, 0] = forward[:, 0] - 1
    s[:, 1, 0] = forward[:, 1]
    s[:, 0, 1] = reverse[:, 0]
    s[:, 1, 1] = reverse[:, 1] - 1
    return s


def main(folder):
    trim, skew, gain = codes()
    (folder / "touchstone.txt").unlink(missing_ok=True)
    points = []
    for state in range(measure.STATES):
        settings = [f"alter vstate_select dc = {state}", f"alter vtrim_select dc = {trim}",
                    f"alter vskew_select dc = {skew}", f"alter vgain_select dc = {gain}"]
        for source, other in (("vsrc", "vport_2"), ("vport_2", "vsrc")):
            drive = [f"alter {source} acmag = 2", f"alter {other} acmag = 0"]
            points.append((settings + drive, [SWEEP, "wrdata touchstone.txt v(rfin) v(rfout)", "destroy all"]))
    warm_start.run(folder, "touchstone", deck_body(), points,
                   control=["set appendwrite", "set wr_singlescale", "set wr_vecnames"], warm_lines=warm_start.OUTPUT_START)

    blocks = measure.read_wrdata(folder / "touchstone.txt", 5, blocks=len(points))
    OUTPUT.mkdir(parents=True, exist_ok=True)
    corner = os.environ["SIGNOFF_CORNER"]
    for state in range(measure.STATES):
        frequency, forward = measure.complex_columns(blocks[2 * state])
        _, reverse = measure.complex_columns(blocks[2 * state + 1])
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                               s=two_port(np.array(forward).T, np.array(reverse).T), z0=50)
        network.comments = (f"kaibeam-rotator state {state} at {corner}, trim {trim}, skew {skew}, vga_ctrl {gain:g} vdd; "
                            "written by bench/touchstone.py from the chain with the extracted vm_core")
        network.write_touchstone(str(OUTPUT / f"kaibeam_{corner}_state{state:02d}"), form="ri")
    centre = [skrf.Network(str(OUTPUT / f"kaibeam_{corner}_state{state:02d}.s2p")).s[40, 1, 0]
              for state in range(measure.STATES)]
    print(f"touchstone_files = {measure.STATES}")
    print(f"touchstone_s21_min_db = {min(measure.db(value) for value in centre):.3f}")


if __name__ == "__main__":
    measure.run_script("touchstone", main, (spice_run.SimulationError,))
