"""Source rail of the I tail DAC and its bit weights, on the core extracted with wire resistance.

Runs the circuit of tail_dac_step at fixed codes, one operating point a code. At code 31 it reads the
source node of every unit (legs and bit diodes) of the I row, so the rail's rise along the row shows
beside the bit weights that it moves.
"""

import os
import re
from pathlib import Path

import measure
import spice_run

ROOT = Path(__file__).resolve().parents[1]
CODES = (0, 1, 2, 4, 8, 16, 31)
UNIT = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8\b.*\bw=4\b.*\bl=0\.3\b", re.I)
POSITION = re.compile(r"^net_(\d+)_(\d+)_(\d+)_(\d+)")
CURRENT = re.compile(r"^i\(vsupply_vm\)\s*=\s*(\S+)")
VOLTAGE = re.compile(r"^v\(xvm\.xcore\.(\S+)\)\s*=\s*(\S+)")


def core_lines(netlist):
    """The lines of the vm_core subcircuit in a netlist."""
    match = re.search(r"^\.subckt vm_core\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if match is None:
        raise measure.MeasureError("no vm_core subcircuit in the netlist")
    return match[0].splitlines()


def i_row_units(lines):
    """Source node, drain net and bit of each finger of the I DAC's legs and diodes.

    A unit is the w = 4, l = 0.3 finger whose gate is an I gate line. Magic writes drain and source in
    either order, so the source is the terminal on vss.
    """
    units = []
    for line in lines:
        match = UNIT.match(line)
        if not match:
            continue
        first, gate, second = match.groups()
        bit = re.match(r"i_gate(\d)", gate)
        if bit is None:
            continue
        if second.startswith("vss"):
            drain, source = first, second
        elif first.startswith("vss"):
            drain, source = second, first
        else:
            raise measure.MeasureError(f"a unit with neither terminal on vss: {line.strip()}")
        units.append((source, drain.split("__")[0], int(bit[1])))
    if not units:
        raise measure.MeasureError("no unit of the I tail DAC in the netlist")
    return units


def position_um(drain):
    """x of a unit from the coordinates in its drain net's name, or None for a named net."""
    match = POSITION.match(drain)
    return float(f"{match[1]}.{match[2]}") if match else None


def bit_weights(currents):
    """Each bit's weight in LSB of the 0 to 31 step, from supply currents by code."""
    full = currents[31] - currents[0]
    if full == 0:
        raise measure.MeasureError("the 0 to 31 step moved no current")
    return {bit: 31 * (currents[1 << bit] - currents[0]) / full for bit in range(5)}


def rail_rise(voltages):
    """Largest, smallest and spread of the source voltages."""
    if not voltages:
        raise measure.MeasureError("no source voltage was read")
    return max(voltages), min(voltages), max(voltages) - min(voltages)


def deck_body():
    """tail_dac_step's circuit with its code edges held at DC and its own analysis left out."""
    body = spice_run.body_of(ROOT / "bench/tail_dac_step.sp")
    body = re.sub(r"^\.control.*?^\.endc\s*$", "", body, flags=re.M | re.S)
    body, count = re.subn(r"^(vc\d) (i_code\d) 0 pwl\(.*\)$", r"\1 \2 0 dc 0", body, flags=re.M)
    if count != 5:
        raise spice_run.SimulationError(f"tail_dac_step holds {count} code sources, not 5")
    return body


def main(folder):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    units = i_row_units(core_lines(netlist))
    # With wire capacitance alone every source is the vss port, which the bench ties to ground
    ports = set(core_lines(netlist)[0].split()[2:])
    sources = sorted({source for source, _, _ in units} - ports)
    vdd = float(os.environ["SIGNOFF_VDD"])

    lines = [".control", "save all"]
    for code in CODES:
        lines += [f"alter vc{bit} dc = {vdd * (code >> bit & 1)}" for bit in range(5)]
        lines += ["op", "print i(vsupply_vm)"]
        if code == 31:
            lines += [f"print v(xvm.xcore.{source})" for source in sources]
        lines += ["destroy all"]
    log = spice_run.run(folder, "rc_rail", deck_body() + "\n" + "\n".join(lines + [".endc"]))

    currents = [float(match[1]) for line in log.splitlines() if (match := CURRENT.match(line.strip()))]
    if len(currents) != len(CODES):
        raise measure.MeasureError(f"{len(currents)} supply currents printed, {len(CODES)} expected")
    voltages = {match[1]: float(match[2]) for line in log.splitlines() if (match := VOLTAGE.match(line.strip()))}
    missing = [source for source in sources if source.lower() not in voltages]
    if missing:
        raise measure.MeasureError(f"no voltage printed for {missing[0]} and {len(missing) - 1} more")

    for bit, weight in bit_weights(dict(zip(CODES, currents))).items():
        print(f"bit{bit}_weight_lsb = {weight:.4f}")
    voltages.update({port.lower(): 0.0 for port in ports})
    highest, lowest, spread = rail_rise([voltages[source.lower()] for source, _, _ in units])
    print(f"rail_rise_mv = {spread * 1e3:.3f}")
    print(f"rail_high_mv = {highest * 1e3:.3f}")
    with open(folder / "rc_rail_units.txt", "w") as table:
        for source, drain, bit in sorted(units, key=lambda unit: position_um(unit[1]) or -1.0):
            x = position_um(drain)
            table.write(f"{bit} {'-' if x is None else f'{x:.3f}'} {voltages[source.lower()] * 1e3:.3f}\n")


if __name__ == "__main__":
    measure.run_script("rc_rail", main, (spice_run.SimulationError,))
