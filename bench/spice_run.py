"""Runs project decks under the corner's models and cells, for the command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')


class SimulationError(Exception):
    pass


def body_of(deck):
    """A deck's lines less its title and .end, with $ROOT and relative includes made absolute."""
    deck = Path(deck)
    lines = deck.read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    body = []
    for line in lines:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and not os.path.isabs(match[1]):
            line = f".include {(deck.parent / match[1]).resolve()}"
        if line.strip().lower() != ".end":
            body.append(line)
    return "\n".join(body)


def run(folder, name, body):
    """Runs one deck body in the folder with the sign-off header and netlist, and returns the log."""
    folder = Path(folder)

    # ngspice lowers the case of sim_args, so the co-simulation image is linked here under a plain name.
    def link(match):
        place = folder / f"{name}_cosim.vvp"
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f"{match[1]}./{place.name}{match[3]}"

    body = COSIM.sub(link, body)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "Timestep too small" in line or "simulation(s) aborted" in line]
    if done.returncode or errors:
        raise SimulationError(f"ngspice failed on {deck}: {(errors or ['exit code %d' % done.returncode])[0]}")
    return log
