"""Points of the whole chain, each an operating point and an analysis, warm-started where the kit needs it."""

import os
import re
from pathlib import Path

import spice_run

WARM_TEMP_C = 0
COLD_CORNERS = ("ff", "tt")
NODE_LINE = re.compile(r"\.ic v\((\S+)\) = (\S+)")


# At -40 C and the ff or tt transistor corner the kit's nfet_01v8 bins of l = 0.15 um and w >= 0.84 um
# fail Newton where an on device holds a node that only its own channel holds, so every operating
# point of the chain fell back to true gmin stepping (about 23 s a point). There each point is first
# solved at 0 C, where Newton converges, and then started from that solution as nodesets, which only
# start Newton, so the answer is still the corner's own.
def needs_warm_start():
    """True at -40 C on the transistor corners where the kit's nfets fail Newton."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = re.search(r"parameters_fet_(\w+)\.spice", header)
    if corner is None:
        raise spice_run.SimulationError(f"no transistor corner in {os.environ['SIGNOFF_HEADER']}")
    return float(os.environ["SIGNOFF_TEMP"]) < 0 and corner[1] in COLD_CORNERS


# Below 0 C the warm start takes the place of this start, which there costs gmin stepping about a
# fifth more.
OUTPUT_START = [f".include {Path(__file__).resolve().parent / 'output_start.spice'}"]


def chain_body(deck):
    """A chain deck's body, with the output pairs' start above 0 C."""
    start = OUTPUT_START if float(os.environ["SIGNOFF_TEMP"]) > 0 else []
    return "\n".join([spice_run.body_of(deck), *start])


def read_nodes(path):
    """Node voltages from a wrnodev file, in file order; the bench's select sources keep their own start."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if match := NODE_LINE.match(line):
            if not match[1].endswith("_select"):
                found[match[1]] = float(match[2])
    if not found:
        raise spice_run.SimulationError(f"no node voltages in {path}")
    return found


def run(folder, name, body, points, control=(), warm_lines=()):
    """Runs each point's settings (alter lines) and analysis lines; control lines go first, once.

    warm_lines are netlist lines (nodesets) that only the 0 C pass gets.
    """
    folder = Path(folder)
    if not needs_warm_start():
        lines = [".control", *control]
        for settings, analysis in points:
            lines += settings + analysis
        return spice_run.run(folder, name, body + "\n" + "\n".join(lines + [".endc"]))

    # OPERATING POINTS AT 0 C
    lines = [".control", f"option temp={WARM_TEMP_C}"]
    for index, (settings, _) in enumerate(points):
        lines += settings + ["op", f"wrnodev {name}_start{index}.txt", "destroy all"]
    spice_run.run(folder, f"{name}_start", "\n".join([body, *warm_lines, *lines, ".endc"]))
    starts = [read_nodes(folder / f"{name}_start{index}.txt") for index in range(len(points))]

    # EACH POINT AT THE CORNER, FROM ITS OWN 0 C SOLUTION
    nodes = list(starts[0])
    for index, start in enumerate(starts):
        if list(start) != nodes:
            raise spice_run.SimulationError(f"point {index} of {name} wrote other nodes than point 0")
    deck = [body, ".param " + " ".join(f"start{k}=0" for k in range(len(nodes)))]
    deck += [f".nodeset v({node})={{start{k}}}" for k, node in enumerate(nodes)]
    lines = [".control", *control]
    for (settings, analysis), start in zip(points, starts):
        lines += [f"alterparam start{k}={start[node]:.9g}" for k, node in enumerate(nodes)]
        lines += ["reset"] + settings + analysis
    return spice_run.run(folder, name, "\n".join(deck + lines + [".endc"]))
